// Search logic on the model carrier with its 1 MHz reference, for the benches.
`timescale 1ns/1ps

module siecar_search_rig #(
    parameter integer WAKE_NS = 2000   // en's rise to a running carrier, the wake limit
) (
    input  logic        rst_n,
    input  logic        start,
    input  logic        en,
    input  logic [11:0] target,
    output wire  [7:0]  code,
    output wire         done,
    output wire         miss
);

    logic clk_ref = 1'b0;
    wire  ring;
    wire  running;
    wire  car;

    siecar_carrier carrier (.code(code), .on(1'b1), .car(ring));

    // STANDBY
    // The carrier stops low as soon as en falls and runs again a wake time
    // after it rises.
    assign #(WAKE_NS, 0) running = en;
    assign car = ring & running;

    siecar_search dut (
        .clk_ref(clk_ref),
        .rst_n  (rst_n),
        .start  (start),
        .en     (en),
        .target (target),
        .car    (car),
        .code   (code),
        .done   (done),
        .miss   (miss)
    );

    always #500 clk_ref = ~clk_ref;

endmodule
