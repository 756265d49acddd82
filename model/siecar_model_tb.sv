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
    //                 with the coil current and the drain voltage
    string mode;
    integer code_a, code_b, code_c;
    real    step_b, step_c, stop, f_car, car_start, flip, from;

    reg [7:0] code = 8'd0;
    wire      car;
    reg       source = 1'b0;
    reg       data = 1'b0;

    siecar_carrier carrier (.code(code), .car(car));
    siecar_bpsk    bpsk (.car(source), .data(data));

    always @(posedge car)
        if (mode == "steps")
            $display("edge %.12e", $realtime * 1e-9);

    initial begin
        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "siecar_model_tb: no +mode");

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
                begin
                    #(from * 1e9);
                    while ($realtime * 1e-9 < stop) begin
                        $display("coil %.12e %.9e %.6e", $realtime * 1e-9, bpsk.coil, bpsk.tank);
                        #0.5;
                    end
                    $finish;
                end
            join
        end

        $fatal(1, "siecar_model_tb: unknown mode %s", mode);
    end

endmodule
