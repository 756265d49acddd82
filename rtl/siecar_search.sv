// Frequency-lock SAR that sets the carrier's DAC code from counted carrier edges.
`timescale 1ns/1ps

module siecar_search (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        start,
    input  logic        en,
    input  logic [11:0] target,
    input  logic        car,
    output logic [7:0]  code,
    output logic        done,
    output logic        miss
);

    // STATES AND TIMES
    localparam logic [2:0] IDLE     = 3'd0;
    localparam logic [2:0] WAKE     = 3'd1;
    localparam logic [2:0] SETTLE   = 3'd2;
    localparam logic [2:0] GATE     = 3'd3;
    localparam logic [2:0] HOLD     = 3'd4;
    localparam logic [2:0] FINISHED = 3'd5;
    localparam logic [2:0] STANDBY  = 3'd6;

    localparam logic [5:0] WAKE_CYCLES   = 6'd10;
    localparam logic [5:0] SETTLE_CYCLES = 6'd4;
    localparam logic [5:0] GATE_CYCLES   = 6'd40;
    localparam logic [5:0] HOLD_CYCLES   = 6'd2;

    localparam logic [1:0] TRIAL    = 2'd0;
    localparam logic [1:0] AT_BASE  = 2'd1;
    localparam logic [1:0] AT_ABOVE = 2'd2;

    // CAR DOMAIN
    // The domain is clocked only while a search runs, so that the carrier
    // drives one clock-gate pin once the search has finished. The enable
    // comes from a reference-domain flop and is not synchronised to car: it
    // changes only while every flop of the domain holds (D equal to Q), so a
    // clipped clock pulse at either of its edges changes nothing.
    logic        gate_ref;
    logic        car_run;
    logic        car_clock;
    logic        gate_meta, gate_car, gate_car_last;
    logic [11:0] count_car;

    siecar_clock_gate car_gate (.clk(car), .enable(car_run), .gated(car_clock));

    always_ff @(posedge car_clock or negedge rst_n) begin
        if (!rst_n) begin
            gate_meta     <= 1'b0;
            gate_car      <= 1'b0;
            gate_car_last <= 1'b0;
        end else begin
            gate_meta     <= gate_ref;
            gate_car      <= gate_meta;
            gate_car_last <= gate_car;
        end
    end

    // The count is cleared on the first edge of the synchronised gate and
    // counts while the delayed copy is high, so it stops one edge after the
    // gate falls and stays still until the next gate opens.
    always_ff @(posedge car_clock or negedge rst_n) begin
        if (!rst_n)
            count_car <= 12'd0;
        else if (gate_car && !gate_car_last)
            count_car <= 12'd0;
        else if (gate_car_last && count_car != 12'hfff)
            count_car <= count_car + 12'd1;
    end

    // REFERENCE DOMAIN INPUTS
    // rst_n is released without a synchroniser. Until start has passed its
    // two flops every register outside the synchronisers keeps its reset
    // value, and a synchroniser that leaves reset a cycle late only delays
    // its input by that cycle, so a release close to either clock edge is safe.
    logic start_meta, start_ref;
    logic en_meta, en_ref;
    logic ack_meta, ack_ref, ack_last;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            start_meta <= 1'b0;
            start_ref  <= 1'b0;
            en_meta    <= 1'b0;
            en_ref     <= 1'b0;
            ack_meta   <= 1'b0;
            ack_ref    <= 1'b0;
            ack_last   <= 1'b0;
        end else begin
            start_meta <= start;
            start_ref  <= start_meta;
            en_meta    <= en;
            en_ref     <= en_meta;
            ack_meta   <= gate_car;
            ack_ref    <= ack_meta;
            ack_last   <= ack_ref;
        end
    end

    // MEASURED COUNT
    // count_car crosses domains as a bus. It is sampled only at the end of
    // HOLD, two reference cycles after the gate closed, when it no longer moves.
    logic        acknowledged;
    logic [11:0] measured;
    logic        read_strobe;

    assign measured = acknowledged ? count_car : 12'd0;

    // SEARCH
    logic [2:0]  state;
    logic [1:0]  phase;
    logic [5:0]  timer;
    logic [7:0]  trial_bit;
    logic [11:0] count_base;

    logic        searching;
    logic        at_bottom, at_top, out_of_range;
    logic [11:0] error_base, error_above;

    assign read_strobe = (state == HOLD) && (timer == 6'd1);
    assign searching   = (state == WAKE) || (state == SETTLE) || (state == GATE) || (state == HOLD);

    assign at_bottom    = (code == 8'h00);
    assign at_top       = (code == 8'hff);
    assign out_of_range = (at_bottom && measured > target) || (at_top && measured < target);

    assign error_base  = (count_base > target) ? count_base - target : target - count_base;
    assign error_above = (measured > target) ? measured - target : target - measured;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            phase        <= TRIAL;
            timer        <= 6'd0;
            trial_bit    <= 8'h80;
            code         <= 8'h80;
            count_base   <= 12'd0;
            gate_ref     <= 1'b0;
            acknowledged <= 1'b0;
            done         <= 1'b0;
            miss         <= 1'b0;
        end else if (searching && !en_ref) begin
            // Standby stops the carrier, so an interrupted search is dropped
            // whole and starts again from the wait once en returns. The CAR
            // domain has no clock here and is left as it stands. The wait
            // gives the carrier time to wake and the gate flops time to clear.
            state        <= STANDBY;
            phase        <= TRIAL;
            timer        <= 6'd0;
            trial_bit    <= 8'h80;
            code         <= 8'h80;
            count_base   <= 12'd0;
            gate_ref     <= 1'b0;
            acknowledged <= 1'b0;
            done         <= 1'b0;
            miss         <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start_ref) begin
                        state <= en_ref ? WAKE : STANDBY;
                        timer <= WAKE_CYCLES;
                    end
                end

                STANDBY: begin
                    if (en_ref) begin
                        state <= WAKE;
                        timer <= WAKE_CYCLES;
                    end
                end

                WAKE: begin
                    if (timer == 6'd1) begin
                        state <= SETTLE;
                        timer <= SETTLE_CYCLES;
                    end else begin
                        timer <= timer - 6'd1;
                    end
                end

                SETTLE: begin
                    if (timer == 6'd1) begin
                        state        <= GATE;
                        timer        <= GATE_CYCLES;
                        gate_ref     <= 1'b1;
                        acknowledged <= 1'b0;
                    end else begin
                        timer <= timer - 6'd1;
                    end
                end

                GATE: begin
                    // Only a rising acknowledge inside the gate counts, so a
                    // carrier that stopped with its gate flops high reads zero.
                    if (ack_ref && !ack_last)
                        acknowledged <= 1'b1;
                    if (timer == 6'd1) begin
                        state    <= HOLD;
                        timer    <= HOLD_CYCLES;
                        gate_ref <= 1'b0;
                    end else begin
                        timer <= timer - 6'd1;
                    end
                end

                HOLD: begin
                    if (!read_strobe) begin
                        timer <= timer - 6'd1;
                    end else begin
                        state <= SETTLE;
                        timer <= SETTLE_CYCLES;
                        case (phase)
                            TRIAL: begin
                                if (measured >= target)
                                    code <= (code & ~trial_bit) | (trial_bit >> 1);
                                else
                                    code <= code | (trial_bit >> 1);
                                trial_bit <= trial_bit >> 1;
                                if (trial_bit == 8'h01)
                                    phase <= AT_BASE;
                            end

                            AT_BASE: begin
                                count_base <= measured;
                                if (out_of_range || at_top) begin
                                    miss  <= out_of_range;
                                    done  <= 1'b1;
                                    state <= FINISHED;
                                end else begin
                                    code  <= code + 8'd1;
                                    phase <= AT_ABOVE;
                                end
                            end

                            // a tie keeps the lower code
                            default: begin
                                if (error_base <= error_above)
                                    code <= code - 8'd1;
                                done  <= 1'b1;
                                state <= FINISHED;
                            end
                        endcase
                    end
                end

                FINISHED: ;

                default: state <= IDLE;
            endcase
        end
    end

    // CAR DOMAIN ENABLE
    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n)
            car_run <= 1'b0;
        else
            car_run <= searching;
    end

endmodule
