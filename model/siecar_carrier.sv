`timescale 1ns/1ps

module siecar_carrier (
    input  [7:0] code,
    output reg   car
);

    // MODEL PARAMETERS
    real    p0 = 8e6;    // Hz
    real    p1 = 1.6e5;  // Hz a code
    real    p2 = 0.0;    // Hz a code squared
    real    d0 = 0.0;    // Hz
    real    d1 = 0.0;    // Hz a code
    real    k  = 0.0;
    integer dead_below = 0;

    event retune;
    real  f;

    // OSCILLATOR
    // The half period is taken at every edge, so a new code acts from the next edge.
    initial begin
        car = 1'b0;
        void'($value$plusargs("p0=%f", p0));
        void'($value$plusargs("p1=%f", p1));
        void'($value$plusargs("p2=%f", p2));
        void'($value$plusargs("d0=%f", d0));
        void'($value$plusargs("d1=%f", d1));
        void'($value$plusargs("k=%f", k));
        void'($value$plusargs("dead_below=%d", dead_below));

        forever begin
            f = frequency(code);
            if (f > 1e12)
                $fatal(1, "siecar_carrier: %g Hz at code %0d is beyond the time precision", f, code);
            if (f > 0.0)
                #(0.5e9 / f) car = ~car;
            else
                @(code or retune);
        end
    end

    // Lets a testbench load a new model between runs and wakes a stopped carrier.
    task configure(input real new_p0, input real new_p1, input real new_p2,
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
            -> retune;
        end
    endtask

    function real frequency(input integer c);
        begin
            if (c < dead_below)
                frequency = 0.0;
            else
                frequency = p0 + p1 * c + p2 * c * c + d0 + d1 * (c - k);
        end
    endfunction

endmodule
