// Real-number model of the carrier: DAC code to restorer frequency, with the buffer's settling.
`timescale 1ns/1ps

module siecar_carrier (
    input  [7:0] code,
    input        on,     // EN high with the supply and bias present
    output reg   car
);

    // CODE TO FREQUENCY
    //   f(c) = H(c) + d0 + d1 (c - k)    for k <= c <= k+1
    //   f(c) = H(c) + w d0               below k
    //   f(c) = H(c) + w (d0 + d1)        above k+1
    // H is the monotone cubic (Fritsch-Carlson slopes) through the frequencies
    // measured at the fit codes. k and k+1 bracket the first pick, and w falls
    // linearly from 1 there to 0 at SPAN codes away, so the correction's end
    // values fade and its slope, which holds the bracket's own DNL, stays inside.
    localparam real    SPAN   = 16.0;
    localparam integer POINTS = 9;

    integer fit_code [0:POINTS-1];
    real    fit_hz [0:POINTS-1];     // Hz at each fit code
    real    slope [0:POINTS-1];   // Hz a code, the cubic's slope there

    real    d0 = 0.0;    // Hz
    real    d1 = 0.0;    // Hz a code
    real    k  = 0.0;
    integer dead_below = 0;

    task set_slopes;
        real step_before, step_after, w_before, w_after;
        begin
            for (int i = 0; i < POINTS; i++) begin
                if (i == 0)
                    slope[i] = (fit_hz[1] - fit_hz[0]) / (fit_code[1] - fit_code[0]);
                else if (i == POINTS - 1)
                    slope[i] = (fit_hz[i] - fit_hz[i-1]) / (fit_code[i] - fit_code[i-1]);
                else begin
                    step_before = (fit_hz[i] - fit_hz[i-1]) / (fit_code[i] - fit_code[i-1]);
                    step_after  = (fit_hz[i+1] - fit_hz[i]) / (fit_code[i+1] - fit_code[i]);
                    w_before    = 2.0 * (fit_code[i+1] - fit_code[i]) + (fit_code[i] - fit_code[i-1]);
                    w_after     = (fit_code[i+1] - fit_code[i]) + 2.0 * (fit_code[i] - fit_code[i-1]);
                    if (step_before * step_after <= 0.0)
                        slope[i] = 0.0;
                    else
                        slope[i] = (w_before + w_after) / (w_before / step_before + w_after / step_after);
                end
            end
        end
    endtask

    function real wide(input integer c);
        integer i;
        real    h, t;
        begin
            i = 0;
            while (i < POINTS - 2 && c > fit_code[i+1])
                i = i + 1;
            h = fit_code[i+1] - fit_code[i];
            t = (c - fit_code[i]) / h;
            wide = (2.0*t*t*t - 3.0*t*t + 1.0) * fit_hz[i] + (t*t*t - 2.0*t*t + t) * h * slope[i]
                 + (3.0*t*t - 2.0*t*t*t) * fit_hz[i+1] + (t*t*t - t*t) * h * slope[i+1];
        end
    endfunction

    function real taper(input real distance);
        taper = (distance >= SPAN) ? 0.0 : 1.0 - distance / SPAN;
    endfunction

    function real frequency(input integer c);
        real correction;
        begin
            if (c < k)
                correction = taper(k - c) * d0;
            else if (c > k + 1.0)
                correction = taper(c - k - 1.0) * (d0 + d1);
            else
                correction = d0 + d1 * (c - k);
            if (c < dead_below)
                frequency = 0.0;
            else
                frequency = wide(c) + correction;
        end
    endfunction

    // SETTLING
    //   df/dt = (f(code) - f) / tau, limited to slew_up rising and slew_down falling
    // tau = 0 follows the code at once; a slew of 0 sets no limit.
    real tau       = 0.0;  // s
    real slew_up   = 0.0;  // Hz/s
    real slew_down = 0.0;  // Hz/s

    real  f;             // frequency now
    real  f_goal;        // frequency the code asks for
    real  updated = 0.0; // time of f, in s
    event retune;

    real    wake    = -1.0;   // s, EN's rise to the carrier, negative until given
    reg     running = 1'b1;
    reg     was_on  = 1'b1;   // on at its last change
    integer sleeps  = 0;

    // Exact solution over dt with f_goal held: a slewed part while the error
    // exceeds slew * tau, then the exponential tail.
    function real advance(input real from, input real goal, input real dt);
        real error, rate, slewed;
        begin
            error = goal - from;
            rate  = (error > 0.0) ? slew_up : slew_down;
            if (tau <= 0.0 || dt <= 0.0 || error == 0.0) begin
                advance = (tau <= 0.0) ? goal : from;
            end else if (rate > 0.0 && (error > 0.0 ? error : -error) > rate * tau) begin
                slewed = ((error > 0.0 ? error : -error) - rate * tau) / rate;
                if (dt <= slewed)
                    advance = from + (error > 0.0 ? rate : -rate) * dt;
                else
                    advance = goal - (error > 0.0 ? rate : -rate) * tau * $exp(-(dt - slewed) / tau);
            end else begin
                advance = goal - error * $exp(-dt / tau);
            end
        end
    endfunction

    task bring_to_now;
        real now;
        begin
            now = $realtime * 1e-9;
            if (running)
                f = advance(f, f_goal, now - updated);
            updated = now;
        end
    endtask

    // STANDBY AND WAKE
    // The carrier stops with car low when `on` falls, and returns at its
    // settled frequency `wake` seconds after `on` rises again, so its first
    // rising edge comes half a period later. The code may change in standby.
    // A run that starts with `on` high starts settled.
    // Changes at time 0 only set the starting state, so that the order in
    // which the pins settle there wakes nothing.
    always @(on) begin
        if ($realtime == 0.0) begin
            running = (on === 1'b1);
            car     = 1'b0;
            -> retune;
        end else if (on !== 1'b1 && was_on) begin
            bring_to_now;
            running = 1'b0;
            sleeps  = sleeps + 1;
            f       = 0.0;
            disable half_cycle;
            car     = 1'b0;
            -> retune;
        end else if (on === 1'b1 && !was_on) begin
            if (wake < 0.0)
                $fatal(1, "siecar_carrier: EN rose, but the model has no +wake time");
            fork
                wake_after(sleeps);
            join_none
        end
        was_on = (on === 1'b1);
    end

    task automatic wake_after(input integer sleep);
        begin
            #(wake * 1e9);
            if (sleep == sleeps && on === 1'b1) begin
                running = 1'b1;
                f_goal  = frequency(code);
                f       = f_goal;
                updated = $realtime * 1e-9;
                -> retune;
            end
        end
    endtask

    // A new code starts the settling from wherever the frequency is. A carrier
    // that was stopped at a dead code restarts at its new frequency, since the
    // model has no start-up of its own.
    always @(code) begin
        bring_to_now;
        f_goal = frequency(code);
        if (f <= 0.0 && running)
            f = f_goal;
        -> retune;
    end

    // OSCILLATOR
    // The half period is taken at every edge, so the frequency acts from the next edge.
    real given;

    initial begin
        car = 1'b0;
        for (int i = 0; i < POINTS; i++) begin
            fit_code[i] = (i == POINTS - 1) ? 255 : 32 * i;
            fit_hz[i]    = 8e6 + 1.6e5 * fit_code[i];
            if ($value$plusargs($sformatf("f%0d=%%f", fit_code[i]), given))
                fit_hz[i] = given;
        end
        set_slopes;
        void'($value$plusargs("d0=%f", d0));
        void'($value$plusargs("d1=%f", d1));
        void'($value$plusargs("k=%f", k));
        void'($value$plusargs("dead_below=%d", dead_below));
        void'($value$plusargs("tau=%f", tau));
        void'($value$plusargs("slew_up=%f", slew_up));
        void'($value$plusargs("slew_down=%f", slew_down));
        void'($value$plusargs("wake=%f", wake));
        f_goal = frequency(code);
        f      = f_goal;

        forever begin
            bring_to_now;
            if (f > 1e12)
                $fatal(1, "siecar_carrier: %g Hz at code %0d is beyond the time precision", f, code);
            if (running && f > 0.0) begin : half_cycle
                #(0.5e9 / f) car = ~car;
            end else
                @(code or retune);
        end
    end

    // Lets a testbench load a new map between runs and wakes a stopped carrier.
    task load_point(input integer index, input real hertz);
        fit_hz[index] = hertz;
    endtask

    task configure(input real new_d0, input real new_d1, input real new_k,
                   input integer new_dead_below);
        begin
            set_slopes;
            d0 = new_d0;
            d1 = new_d1;
            k  = new_k;
            dead_below = new_dead_below;
            f_goal = frequency(code);
            f      = f_goal;
            updated = $realtime * 1e-9;
            -> retune;
        end
    endtask

endmodule
