`timescale 1ns/1ps

module siecar_search_tb;

    localparam real    GATE_SECONDS = 40e-6;
    localparam integer LOCK_CYCLES  = 480;   // 0.47 ms and the start synchroniser
    localparam integer WAIT_CYCLES  = 600;
    localparam integer HOLD_CHECKS  = 20;
    localparam integer COUNT_LIMIT  = 4095;
    localparam integer STANDBY_CYCLES = 30;

    logic        rst_n   = 1'b0;
    logic        start   = 1'b0;
    logic        en      = 1'b1;
    logic [11:0] target  = 12'd1140;
    wire  [7:0]  code;
    wire         done;
    wire         miss;

    siecar_search_rig rig (.rst_n(rst_n), .start(start), .en(en), .target(target), .code(code), .done(done), .miss(miss));

    integer failures = 0;
    integer cases    = 0;

    // MODEL OF THE CASE
    // Each case is a polynomial, loaded into the carrier's map at its fit
    // codes; the counts are predicted from the map itself.
    real    p0, p1, p2, d0, d1, k;
    integer dead_below, fit_code;

    function real model_frequency(input integer c);
        begin
            model_frequency = rig.carrier.frequency(c);
        end
    endfunction

    // The carrier's half period is rounded to the 1 ps precision, so counts
    // are predicted from that rounded period. A whole number of periods in the
    // gate gives an exact count, otherwise the gate phase adds 0 or 1.
    function real gate_cycles(input integer c);
        real    f;
        integer half_ps;
        begin
            f = model_frequency(c);
            if (c < dead_below || f <= 0.0) begin
                gate_cycles = 0.0;
            end else begin
                half_ps     = $rtoi(0.5e12 / f + 0.5);
                gate_cycles = GATE_SECONDS * 1e12 / (2.0 * half_ps);
            end
        end
    endfunction

    function integer nominal_count(input integer c);
        begin
            nominal_count = $rtoi(gate_cycles(c) + 1e-6);
            if (nominal_count > COUNT_LIMIT)
                nominal_count = COUNT_LIMIT;
        end
    endfunction

    function bit count_is_exact(input integer c);
        real cycles;
        begin
            cycles = gate_cycles(c);
            count_is_exact = cycles - $rtoi(cycles + 1e-6) < 1e-6 || cycles >= COUNT_LIMIT;
        end
    endfunction

    function integer distance(input integer count, input integer goal);
        begin
            distance = (count > goal) ? count - goal : goal - count;
        end
    endfunction

    // Bounds of the error that a gate at code c can measure.
    function integer least_error(input integer c, input integer goal);
        integer low, high;
        begin
            low  = nominal_count(c);
            high = low + (count_is_exact(c) ? 0 : 1);
            least_error = (goal < low) ? low - goal : (goal > high) ? goal - high : 0;
        end
    endfunction

    function integer largest_error(input integer c, input integer goal);
        integer low, high;
        begin
            low  = nominal_count(c);
            high = low + (count_is_exact(c) ? 0 : 1);
            largest_error = (distance(low, goal) > distance(high, goal)) ? distance(low, goal)
                                                                          : distance(high, goal);
        end
    endfunction

    // A code other than the predicted one passes only if some count that
    // the gates can return would make the search prefer it.
    function bit code_acceptable(input integer c, input integer chosen, input integer goal);
        integer mine, theirs;
        begin
            mine   = least_error(c, goal);
            theirs = largest_error(chosen, goal);
            code_acceptable = mine < theirs || (mine == theirs && c < chosen);
        end
    endfunction

    // EXPECTED RESULT
    task automatic predict(input integer goal, output integer chosen, output bit expect_miss,
                           output bit miss_unsure);
        integer trial, sar_end, base_count;
        begin
            sar_end = 0;
            for (int b = 7; b >= 0; b--) begin
                trial = sar_end | (1 << b);
                if (nominal_count(trial) < goal)
                    sar_end = trial;
            end

            base_count  = nominal_count(sar_end);
            expect_miss = (sar_end == 0 && base_count > goal) || (sar_end == 255 && base_count < goal);
            miss_unsure = (sar_end == 0 || sar_end == 255) && distance(base_count, goal) <= 1
                          && !count_is_exact(sar_end);

            chosen = sar_end;
            if (!expect_miss && sar_end != 255)
                if (distance(nominal_count(sar_end + 1), goal) < distance(base_count, goal))
                    chosen = sar_end + 1;
        end
    endtask

    // ONE CASE
    task automatic load_map(input real new_p0, input real new_p1, input real new_p2,
                            input real new_d0, input real new_d1, input real new_k,
                            input integer new_dead_below);
        begin
            p0 = new_p0;
            p1 = new_p1;
            p2 = new_p2;
            d0 = new_d0;
            d1 = new_d1;
            k  = new_k;
            dead_below = new_dead_below;
            for (int i = 0; i < 9; i++) begin
                fit_code = (i == 8) ? 255 : 32 * i;
                rig.carrier.load_point(i, p0 + p1 * fit_code + p2 * fit_code * fit_code);
            end
            rig.carrier.configure(d0, d1, k, dead_below);
        end
    endtask

    task automatic reset_and_start(input bit run_at_start, output bit reset_ok);
        begin
            @(negedge rig.clk_ref);
            rst_n = 1'b0;
            start = 1'b0;
            en    = run_at_start;
            repeat (3) @(negedge rig.clk_ref);
            rst_n = 1'b1;
            repeat (2) @(negedge rig.clk_ref);
            reset_ok = code === 8'h80 && done === 1'b0 && miss === 1'b0;
            start = 1'b1;
        end
    endtask

    task automatic wait_for_done(output integer waited);
        begin
            waited = 0;
            while (done !== 1'b1 && waited < WAIT_CYCLES) begin
                @(negedge rig.clk_ref);
                waited = waited + 1;
            end
        end
    endtask

    // done and code must hold
    task automatic count_changes(input integer cycles, output integer changes);
        integer held_code;
        logic   held_miss;
        begin
            held_code = code;
            held_miss = miss;
            changes   = 0;
            repeat (cycles) begin
                @(negedge rig.clk_ref);
                if (done !== 1'b1 || code !== held_code || miss !== held_miss)
                    changes = changes + 1;
            end
        end
    endtask

    // CARRIER DOMAIN CLOCK
    // From the reference cycle after DONE the carrier runs on, but the
    // domain that counts it must see no clock edge.
    bit     watching_clock = 1'b0;
    integer car_edges      = 0;
    integer gated_edges    = 0;

    always @(posedge rig.car)
        if (watching_clock)
            car_edges = car_edges + 1;

    always @(posedge rig.dut.car_clock)
        if (watching_clock)
            gated_edges = gated_edges + 1;

    task automatic run_case(input string name, input real new_p0, input real new_p1,
                            input real new_p2, input real new_d0, input real new_d1,
                            input real new_k, input integer new_dead_below, input integer goal);
        integer chosen, waited, changes;
        bit     expect_miss, miss_unsure, reset_ok, code_ok, miss_ok, failed;
        begin
            load_map(new_p0, new_p1, new_p2, new_d0, new_d1, new_k, new_dead_below);
            target = goal;
            cases  = cases + 1;

            reset_and_start(1'b1, reset_ok);
            wait_for_done(waited);
            @(negedge rig.clk_ref);
            car_edges      = 0;
            gated_edges    = 0;
            watching_clock = 1'b1;
            count_changes(HOLD_CHECKS, changes);
            watching_clock = 1'b0;

            predict(goal, chosen, expect_miss, miss_unsure);
            code_ok = (code === chosen) || (!expect_miss && !$isunknown(code) && code_acceptable(code, chosen, goal));
            miss_ok = (miss === expect_miss) || (miss_unsure && !$isunknown(miss));
            failed  = !reset_ok || !code_ok || !miss_ok || done !== 1'b1 || waited > LOCK_CYCLES
                   || changes != 0 || gated_edges != 0;

            if (failed) begin
                failures = failures + 1;
                $display("FAIL %s: target %0d code %0d (expected %0d) miss %b (expected %0d) done %b after %0d cycles, reset state %s, %0d changes after done, %0d counter clock edges in %0d carrier edges after done",
                         name, goal, code, chosen, miss, expect_miss, done, waited, reset_ok ? "right" : "wrong", changes,
                         gated_edges, car_edges);
            end
            start = 1'b0;
        end
    endtask

    // STANDBY
    // The state in which the search first saw en low, sampled before the
    // clock edge that acts on it.
    bit         watching = 1'b0;
    bit         seen     = 1'b0;
    logic [2:0] seen_state;
    logic       seen_strobe;

    always @(posedge rig.clk_ref)
        if (watching && !seen && rig.dut.en_ref === 1'b0 && rig.dut.searching === 1'b1) begin
            seen        = 1'b1;
            seen_state  = rig.dut.state;
            seen_strobe = rig.dut.read_strobe;
        end

    integer standby_edges = 0;

    always @(posedge rig.car)
        if (en !== 1'b1)
            standby_edges = standby_edges + 1;

    // Each point is reached on a falling reference edge; en then takes two
    // rising edges to reach the search. "gate" is the second trial's gate,
    // where a kept code would read 1100_0000 again after the restart.
    function automatic bit at_point(input string where);
        begin
            if (where == "wait")
                at_point = rig.dut.state == rig.dut.WAKE && rig.dut.timer == 6'd8;
            else if (where == "settle")
                at_point = rig.dut.state == rig.dut.SETTLE && rig.dut.trial_bit == 8'h20
                        && rig.dut.phase == rig.dut.TRIAL;
            else if (where == "gate")
                at_point = rig.dut.state == rig.dut.GATE && rig.dut.trial_bit == 8'h40
                        && rig.dut.timer == 6'd20;
            else if (where == "strobe")
                at_point = rig.dut.state == rig.dut.GATE && rig.dut.trial_bit == 8'h10
                        && rig.dut.timer == 6'd1;
            else if (where == "finished")
                at_point = done === 1'b1;
            else
                at_point = 1'b1;
        end
    endfunction

    function automatic bit right_state(input string where);
        begin
            if (where == "wait")
                right_state = seen && seen_state == rig.dut.WAKE;
            else if (where == "settle")
                right_state = seen && seen_state == rig.dut.SETTLE;
            else if (where == "gate")
                right_state = seen && seen_state == rig.dut.GATE;
            else if (where == "strobe")
                right_state = seen && seen_state == rig.dut.HOLD && seen_strobe;
            else
                right_state = !seen;
        end
    endfunction

    // EN falls once at the given point ("start" holds it low from before
    // START) and rises STANDBY_CYCLES later. The result must be the one
    // that the same search gives without the fall.
    task automatic run_standby_case(input string name, input string where, input real new_p0,
                                    input real new_p1, input integer goal);
        integer chosen, waited, changes, plain_code, plain_miss, gate_code, gate_after, standby_faults, tries;
        bit     expect_miss, miss_unsure, reset_ok, finished, failed;
        string  problem;
        begin
            load_map(new_p0, new_p1, 0.0, 0.0, 0.0, 0.0, 0);
            target = goal;
            cases  = cases + 1;
            predict(goal, chosen, expect_miss, miss_unsure);
            problem = "";

            // without the fall
            reset_and_start(1'b1, reset_ok);
            wait_for_done(waited);
            plain_code = code;
            plain_miss = miss;
            if (done !== 1'b1 || code !== chosen || miss !== expect_miss || miss_unsure)
                problem = {problem, " the plain search differs from the prediction;"};
            start = 1'b0;

            // with it
            finished = where == "finished";
            reset_and_start(where != "start", reset_ok);
            seen          = 1'b0;
            watching      = 1'b1;
            tries         = 0;
            while (!at_point(where) && tries < WAIT_CYCLES) begin
                @(negedge rig.clk_ref);
                tries = tries + 1;
            end
            if (tries == WAIT_CYCLES)
                problem = {problem, " the point was never reached;"};
            if (finished)
                repeat (5) @(negedge rig.clk_ref);

            en = 1'b0;
            standby_edges  = 0;
            standby_faults = 0;
            repeat (STANDBY_CYCLES) begin
                @(negedge rig.clk_ref);
                if (finished ? done !== 1'b1 || code !== plain_code || miss !== plain_miss
                                 || rig.dut.gate_ref !== 1'b0
                             : done !== 1'b0 || miss !== 1'b0)
                    standby_faults = standby_faults + 1;
            end
            if (standby_edges != 0)
                problem = {problem, $sformatf(" the carrier ran %0d edges in standby;", standby_edges)};
            if (standby_faults != 0)
                problem = {problem, $sformatf(" %0d wrong cycles in standby;", standby_faults)};
            if (!right_state(where))
                problem = {problem, " en reached the search in another state;"};
            watching = 1'b0;

            en = 1'b1;
            if (finished) begin
                count_changes(HOLD_CHECKS, changes);
                if (changes != 0 || rig.dut.gate_ref !== 1'b0)
                    problem = {problem, " the result moved after en rose;"};
            end else begin
                // the first gate after the restart runs at 1000_0000, after
                // the whole start-up wait and settling
                gate_code = -1;
                waited    = 0;
                while (done !== 1'b1 && waited < WAIT_CYCLES) begin
                    @(negedge rig.clk_ref);
                    waited = waited + 1;
                    if (gate_code < 0 && rig.dut.gate_ref === 1'b1) begin
                        gate_code  = code;
                        gate_after = waited;
                    end
                end
                if (gate_code != 8'h80)
                    problem = {problem, $sformatf(" the first gate ran at code %0d;", gate_code)};
                else if (gate_after < rig.dut.WAKE_CYCLES + rig.dut.SETTLE_CYCLES)
                    problem = {problem, $sformatf(" the first gate opened %0d cycles after en;", gate_after)};
                if (waited > LOCK_CYCLES)
                    problem = {problem, $sformatf(" done came %0d cycles after en;", waited)};
                count_changes(HOLD_CHECKS, changes);
                if (changes != 0)
                    problem = {problem, " the result moved after done;"};
            end

            failed = problem != "" || done !== 1'b1 || code !== plain_code || miss !== plain_miss;
            if (failed) begin
                failures = failures + 1;
                $display("FAIL %s: en low at %s, target %0d code %0d done %b miss %b (without the fall code %0d miss %0d);%s",
                         name, where, goal, code, done, miss, plain_code, plain_miss, problem);
            end
            start = 1'b0;
        end
    endtask

    // CASES
    localparam real EXACT_SLOPE = 42e6 / 255.0;   // 8 MHz at code 0 and 50 MHz at code 255

    // The correction puts codes 150 and 151 at 31.25 and 32 MHz, both exact in
    // 1 ps steps, and a target of 1265 counts sits halfway between them.
    localparam real TIE_D0 = -0.75e6;
    localparam real TIE_D1 = 0.59e6;

    initial begin
        // inside the range
        run_case("mid_scale",        8e6, 1.6e5,   0.0,   0.0,    0.0,   0.0,   0, 1140);
        run_case("mid_corrected",    8e6, 1.6e5,   0.0,   1e5,  -2e3, 127.0,   0, 1140);
        run_case("quadratic",        5e6, 1.5e5, 100.0,   0.0,    0.0,   0.0,   0, 1140);
        run_case("low_target",       8e6, 1.6e5,   0.0,   0.0,    0.0,   0.0,   0,  400);
        run_case("high_target",      8e6, 1.6e5,   0.0,   0.0,    0.0,   0.0,   0, 1700);
        run_case("steep",            3e6, 2.2e5,   0.0,   0.0,    0.0,   0.0,   0, 1140);
        run_case("shallow",         20e6, 5.0e4,   0.0,   0.0,    0.0,   0.0,   0, 1140);
        run_case("slow_carrier",     3e6, 1.6e5,   0.0,   0.0,    0.0,   0.0,   0,  200);
        run_case("saturating",       8e6, 5.0e5,   0.0,   0.0,    0.0,   0.0,   0, 3000);
        run_case("tie_keeps_lower",  8e6, 1.6e5,   0.0, TIE_D0, TIE_D1, 150.0,  0, 1265);

        // at both ends
        run_case("end_low_exact",    8e6, EXACT_SLOPE, 0.0, 0.0,  0.0,   0.0,   0,  320);
        run_case("end_high_exact",   8e6, EXACT_SLOPE, 0.0, 0.0,  0.0,   0.0,   0, 2000);

        // outside the range
        run_case("below_by_one",     8e6, EXACT_SLOPE, 0.0, 0.0,  0.0,   0.0,   0,  319);
        run_case("above_by_one",     8e6, EXACT_SLOPE, 0.0, 0.0,  0.0,   0.0,   0, 2001);
        run_case("far_below",        8e6, 1.6e5,   0.0,   0.0,    0.0,   0.0,   0,   10);
        run_case("far_above",        8e6, 1.6e5,   0.0,   0.0,    0.0,   0.0,   0, 4000);

        // carrier dead below a code
        run_case("dead_visited",     8e6, 1.6e5,   0.0,   0.0,    0.0,   0.0,  40,  608);
        run_case("dead_neighbour",   8e6, 1.6e5,   0.0,   0.0,    0.0,   0.0,  40,  574);
        run_case("dead_at_start",    8e6, 1.6e5,   0.0,   0.0,    0.0,   0.0, 200, 1800);

        // standby at each point of the search; 320 + 6.4 code counts, so
        // target 1500 ends at code 184 with every decision two counts clear
        run_standby_case("standby_wait",     "wait",     8e6, 1.6e5, 1500);
        run_standby_case("standby_settle",   "settle",   8e6, 1.6e5, 1500);
        run_standby_case("standby_gate",     "gate",     8e6, 1.6e5, 1500);
        run_standby_case("standby_strobe",   "strobe",   8e6, 1.6e5, 1500);
        run_standby_case("standby_finished", "finished", 8e6, 1.6e5, 1500);
        run_standby_case("standby_at_start", "start",    8e6, 1.6e5, 1500);
        run_standby_case("standby_gate_miss",     "gate",     8e6, 1.6e5, 4000);
        run_standby_case("standby_finished_miss", "finished", 8e6, 1.6e5, 4000);

        $display("cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
