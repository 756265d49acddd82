// Search logic on the model carrier with its 1 MHz reference, for the benches.
`timescale 1ns/1ps

module siecar_search_rig (
    input  logic        rst_n,
    input  logic        start,
    input  logic [11:0] target,
    output wire  [7:0]  code,
    output wire         done,
    output wire         miss
);

    logic clk_ref = 1'b0;
    wire  car;

    siecar_carrier carrier (.code(code), .car(car));

    siecar_search dut (
        .clk_ref(clk_ref),
        .rst_n  (rst_n),
        .start  (start),
        .target (target),
        .car    (car),
        .code   (code),
        .done   (done),
        .miss   (miss)
    );

    always #500 clk_ref = ~clk_ref;

endmodule
