// Latch-based clock gate: the kit's integrated cell in synthesis, its behaviour in simulation.
`timescale 1ns/1ps

module siecar_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 kit_gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
    logic latched;

    always_latch
        if (!clk)
            latched = enable;

    assign gated = clk & latched;
`endif

endmodule
