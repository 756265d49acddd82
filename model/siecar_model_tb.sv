// Runs the real-number model for the model bench and prints what it asks for.
`timescale 1ns/1ps

module siecar_model_tb;

    // MODES
    //   +mode=curve   frequency at every code, one "curve CODE HZ" line each
    //   +mode=steps   the code starts at code_a and steps to code_b at step_b
    //                 and to code_c at step_c (s), until stop; one "edge T"
    //                 line a rising carrier edge
    //   +mode=flip    a carrier of f_car rises first at car_start, DATA rises
    //                 at flip; one "coil T A V" line every 0.5 ns from `from`,
    //                 with the coil current and the drain voltage. DRIVE is
    //                 11 and changes to +drive=0 to 3 at +drive_at=T (from
    //                 the start unless given), and +sleep=T drops EN at T
    //   +mode=wake    the whole model at code_a with EN high, EN low from
    //                 sleep to rise (s) with the code stepped to code_b
    //                 halfway, until stop; one "edge T" line a rising CAR edge
    // +vdd sets the supply, 1.8 V unless given.
    string  mode;
    integer code_a, code_b, code_c, setting;
    real    step_b, step_c, stop, f_car, car_start, flip, from, sleep, rise, drive_at;
    real    vdd = 1.8;

    reg [7:0] code = 8'd0;
    wire      car;
    reg       source = 1'b0;
    reg       data = 1'b0;
    reg       en = 1'b1;
    reg [1:0] drive = 2'b11;
    real      tank;

    siecar_carrier carrier (.code(code), .on(1'b1), .car(car));
    siecar_bpsk    bpsk (.car(source), .data(data), .on(en), .drive(drive), .supply(vdd), .tank(tank));

    // WHOLE MODEL
    // Held in standby, and so idle, in every mode but wake. IBIAS is switched
    // with EN, as the bias source does.
    reg       top_en = 1'b0;
    reg [7:0] top_code = 8'd0;
    real      top_bias = 0.0;
    real      ground = 0.0;
    real      vref = 0.5;
    wire      top_car;
    real      top_tank;

    siecar_top top (.VDD(vdd), .VSS(ground), .EN(top_en), .DRIVE1(1'b1), .DRIVE0(1'b1), .VREF(vref),
                    .IBIAS(top_bias), .D7(top_code[7]), .D6(top_code[6]), .D5(top_code[5]), .D4(top_code[4]),
                    .D3(top_code[3]), .D2(top_code[2]), .D1(top_code[1]), .D0(top_code[0]), .DATA(1'b0),
                    .CAR(top_car), .TANK(top_tank));

    always @(posedge car)
        if (mode == "steps")
            $display("edge %.12e", $realtime * 1e-9);

    always @(posedge top_car)
        if (mode == "wake")
            $display("edge %.12e", $realtime * 1e-9);

    initial begin
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "siecar_model_tb: no +mode");
        void'($value$plusargs("vdd=%f", vdd));

        if (mode == "curve") begin
            for (int c = 0; c < 256; c++)
                $display("curve %0d %.15e", c, carrier.frequency(c));
            $finish;
        end

        if (mode == "steps") begin
            if (!$value$plusargs("code_a=%d", code_a) || !$value$plusargs("code_b=%d", code_b)
                    || !$value$plusargs("code_c=%d", code_c) || !$value$plusargs("step_b=%f", step_b)
                    || !$value$plusargs("step_c=%f", step_c) || !$value$plusargs("stop=%f", stop))
                $fatal(1, "siecar_model_tb: steps needs +code_a, +code_b, +code_c, +step_b, +step_c and +stop");
            code = code_a;
            #(step_b * 1e9) code = code_b;
            #((step_c - step_b) * 1e9) code = code_c;
            #((stop - step_c) * 1e9) $finish;
        end

        if (mode == "flip") begin
            if (!$value$plusargs("f_car=%f", f_car) || !$value$plusargs("car_start=%f", car_start)
                    || !$value$plusargs("flip=%f", flip) || !$value$plusargs("from=%f", from)
                    || !$value$plusargs("stop=%f", stop))
                $fatal(1, "siecar_model_tb: flip needs +f_car, +car_start, +flip, +from and +stop");
            if (!$value$plusargs("drive=%d", setting))
                setting = 3;
            if (setting < 0 || setting > 3)
                $fatal(1, "siecar_model_tb: +drive is 0 to 3, not %0d", setting);
            if (!$value$plusargs("drive_at=%f", drive_at))
                drive_at = 0.0;
            if (!$value$plusargs("sleep=%f", sleep))
                sleep = -1.0;
            fork
                begin
                    #(car_start * 1e9);
                    forever begin
                        source = 1'b1;
                        #(0.5e9 / f_car) source = 1'b0;
                        #(0.5e9 / f_car);
                    end
                end
                #(flip * 1e9) data = 1'b1;
                #(drive_at * 1e9) drive = setting;
                if (sleep >= 0.0)
                    #(sleep * 1e9) en = 1'b0;
                begin
                    #(from * 1e9);
                    while ($realtime * 1e-9 < stop) begin
                        $display("coil %.12e %.9e %.6e", $realtime * 1e-9, bpsk.coil, tank);
                        #0.5;
                    end
                    $finish;
                end
            join
        end

        if (mode == "wake") begin
            if (!$value$plusargs("code_a=%d", code_a) || !$value$plusargs("code_b=%d", code_b)
                    || !$value$plusargs("sleep=%f", sleep) || !$value$plusargs("rise=%f", rise)
                    || !$value$plusargs("stop=%f", stop) || !(sleep > 0.0 && rise > sleep && stop > rise))
                $fatal(1, "siecar_model_tb: wake needs +code_a, +code_b, +sleep, +rise and +stop, in that order in time");
            top_code = code_a;
            top_en   = 1'b1;
            top_bias = 10e-6;
            #(sleep * 1e9);
            top_en   = 1'b0;
            top_bias = 0.0;
            #(0.5e9 * (rise - sleep)) top_code = code_b;
            #(0.5e9 * (rise - sleep));
            top_en   = 1'b1;
            top_bias = 10e-6;
            #((stop - rise) * 1e9) $finish;
        end

        $fatal(1, "siecar_model_tb: unknown mode %s", mode);
    end

endmodule
