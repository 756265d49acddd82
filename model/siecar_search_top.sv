`timescale 1ns/1ps

module siecar_search_top;

    localparam integer WAIT_CYCLES = 1000;

    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic [11:0] target  = 12'd1140;
    wire  [7:0]  code;
    wire         done;
    wire         miss;

    siecar_search_rig rig (.rst_n(rst_n), .start(start), .en(1'b1), .target(target), .code(code), .done(done), .miss(miss));

    // COUNT AT EACH CODE
    // The last count read at every code is kept, since the final gate may
    // have measured the code above the one chosen.
    integer counts [0:255];

    initial
        for (int c = 0; c < 256; c++)
            counts[c] = -1;

    always @(posedge rig.clk_ref)
        if (rig.dut.read_strobe)
            counts[rig.dut.code] = rig.dut.measured;

    // RUN
    integer goal;
    integer waited = 0;

    initial begin
        if ($value$plusargs("target=%d", goal))
            target = goal;

        repeat (3) @(negedge rig.clk_ref);
        rst_n = 1'b1;
        repeat (2) @(negedge rig.clk_ref);
        start = 1'b1;

        while (done !== 1'b1 && waited < WAIT_CYCLES) begin
            @(negedge rig.clk_ref);
            waited = waited + 1;
        end

        $display("result code=%0d done=%0d miss=%0d count=%0d", code, done === 1'b1, miss, counts[code]);
        $finish;
    end

endmodule
