`timescale 1ns/1ps

module siecar_reset_tb;

    logic        rst_n   = 1'b1;
    logic        start   = 1'b0;
    logic        en      = 1'b0;
    logic [11:0] target  = 12'd1140;
    wire  [7:0]  code;
    wire         done;
    wire         miss;

    siecar_search_rig rig (.rst_n(rst_n), .start(start), .en(en), .target(target), .code(code), .done(done), .miss(miss));

    integer unknown_outputs = 0;
    integer checks          = 0;

    task automatic check_outputs;
        logic [9:0] outputs;
        begin
            outputs = {code, done, miss};
            checks  = checks + 1;
            for (int i = 0; i < $bits(outputs); i++)
                if ($isunknown(outputs[i]))
                    unknown_outputs = unknown_outputs + 1;
        end
    endtask

    // Reset asserted between clock edges and released with start low, once
    // in standby and once running.
    task automatic reset_once;
        begin
            #200;
            rst_n = 1'b0;
            #1;
            check_outputs();
            repeat (4) begin
                @(negedge rig.clk_ref);
                check_outputs();
            end

            #250;
            rst_n = 1'b1;
            repeat (8) begin
                @(negedge rig.clk_ref);
                check_outputs();
            end
        end
    endtask

    initial begin
        #1000;
        reset_once();
        en = 1'b1;
        reset_once();

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
