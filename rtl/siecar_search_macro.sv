// The search logic as the flow builds it, with pins named as the analog macro's.
`timescale 1ns/1ps

module siecar_search_macro (
    input  logic        CLK_REF,
    input  logic        RST_N,
    input  logic        START,
    input  logic        EN,
    input  logic [11:0] TARGET,
    input  logic        CAR,
    output logic        D7,
    output logic        D6,
    output logic        D5,
    output logic        D4,
    output logic        D3,
    output logic        D2,
    output logic        D1,
    output logic        D0,
    output logic        DONE,
    output logic        MISS
);

    // The code leaves as eight single pins, because the analog macro's DAC
    // inputs are D7 to D0 and the two macros abut pin for pin.
    logic [7:0] code;

    siecar_search search (
        .clk_ref(CLK_REF),
        .rst_n(RST_N),
        .start(START),
        .en(EN),
        .target(TARGET),
        .car(CAR),
        .code(code),
        .done(DONE),
        .miss(MISS)
    );

    assign {D7, D6, D5, D4, D3, D2, D1, D0} = code;

endmodule
