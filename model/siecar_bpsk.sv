// Real-number model of the BPSK output: XOR, class-B driver and the coil's tank.
`timescale 1ns/1ps

module siecar_bpsk (
    input        car,
    input        data,
    input        on,        // EN high with the supply and bias present
    input  [1:0] drive,     // DRIVE1, DRIVE0
    input  real  supply,    // V, VDD less VSS
    output real  tank       // V, drain voltage
);

    // DRIVE
    // The XOR flips the carrier with DATA, and the drain turns on after the
    // XOR-to-drain delay. An on drain follows DRIVE 11's DC curve, given as
    // currents at drain voltages iv_step apart from 0 V and extended past
    // the last point along its last segment. Without a curve it carries the
    // saturated current ion, or g_on times its voltage where the tank swings
    // it below ion / g_on. A setting scales the current by its fraction of
    // DRIVE 11's on-current, since the settings enable groups of equal
    // fingers. In standby the drain is off.
    localparam integer IV_POINTS = 64;

    real    delay = 1.5e-9;   // s, CAR to drain current
    real    ion   = 1.2e-3;   // A, saturated on-current
    real    g_on  = 1.0;      // A/V, on-conductance near 0 V
    real    fraction [0:3];   // on-current at DRIVE 00 to 11 over DRIVE 11's
    real    iv [0:IV_POINTS-1];
    real    iv_step = 0.0;    // V
    integer iv_count = 0;

    function real on_current(input real volts);
        real    place;
        integer i;
        begin
            if (iv_count < 2) begin
                on_current = (g_on * volts < ion) ? g_on * volts : ion;
            end else begin
                place = volts / iv_step;
                i = (place >= iv_count - 1) ? iv_count - 2 : $rtoi(place);
                on_current = iv[i] + (place - i) * (iv[i+1] - iv[i]);
            end
        end
    endfunction

    // TANK
    //   i'' + (w0 / q) i' + w0^2 i = w0^2 drain
    //   v_tank = supply - L i' - R i
    // The coil current i is a second-order low-pass of the drain current, with
    // the resonance and Q of the tank's small-signal run. The drain voltage is
    // read across the coil (1 uH and 8.95 ohm, off chip). With the drain off
    // in standby the current rings down at the tank's own rate, w0 / 2q.
    real f_tank = 28.5e6;  // Hz
    real q_tank = 20.0;
    real coil_l = 1e-6;    // H
    real coil_r = 8.95;    // ohm

    // The drain current is held over each step of STEP ns and the tank
    // solved exactly across it.
    localparam real STEP = 0.05;

    reg  switched = 1'b0;  // XOR output after the delay
    real drain = 0.0;      // A
    real coil  = 0.0;      // A, coil current
    real slope = 0.0;      // A/s, its derivative
    real scale;
    real given;

    initial begin
        void'($value$plusargs("delay=%f", delay));
        void'($value$plusargs("ion=%f", ion));
        void'($value$plusargs("g_on=%f", g_on));
        void'($value$plusargs("f_tank=%f", f_tank));
        void'($value$plusargs("q_tank=%f", q_tank));
        for (int setting = 0; setting < 4; setting++) begin
            fraction[setting] = -1.0;
            if ($value$plusargs($sformatf("fraction_%b=%%f", setting[1:0]), given)) begin
                if (!(given > 0.0 && given <= 1.5))
                    $fatal(1, "siecar_bpsk: a fraction of %g at DRIVE %b is not over 0 and at most 1.5",
                           given, setting[1:0]);
                fraction[setting] = given;
            end
        end
        if ($value$plusargs("iv_count=%d", iv_count)) begin
            if (iv_count < 2 || iv_count > IV_POINTS || !$value$plusargs("iv_step=%f", iv_step) || !(iv_step > 0.0))
                $fatal(1, "siecar_bpsk: a DC curve needs 2 to %0d points and a positive +iv_step", IV_POINTS);
            for (int i = 0; i < iv_count; i++) begin
                if (!$value$plusargs($sformatf("iv%0d=%%f", i), given))
                    $fatal(1, "siecar_bpsk: the DC curve has no point %0d", i);
                iv[i] = given;
            end
        end
        if (q_tank <= 0.5)
            $fatal(1, "siecar_bpsk: a tank Q of %g is not underdamped", q_tank);
        if (ion <= 0.0 || g_on <= 0.0)
            $fatal(1, "siecar_bpsk: ion and g_on must be positive");
        tank = supply;
    end

    always @(car or data)
        switched <= #(delay * 1e9) car ^ data;

    task step_tank(input real dt);
        real w0, alpha, wd, a, b, decay, c, s;
        begin
            w0    = 2.0 * 3.141592653589793 * f_tank;
            alpha = w0 / (2.0 * q_tank);
            wd    = w0 * $sqrt(1.0 - 1.0 / (4.0 * q_tank * q_tank));
            a     = coil - drain;
            b     = (slope + alpha * a) / wd;
            decay = $exp(-alpha * dt);
            c     = $cos(wd * dt);
            s     = $sin(wd * dt);
            coil  = drain + decay * (a * c + b * s);
            slope = decay * ((b * wd - alpha * a) * c - (a * wd + alpha * b) * s);
            tank  = supply - coil_l * slope - coil_r * coil;
        end
    endtask

    always begin
        #(STEP);
        step_tank(STEP * 1e-9);
        if (on === 1'b1 && ^drive === 1'bx)
            $fatal(1, "siecar_bpsk: DRIVE is %b while EN is high", drive);
        if (on !== 1'b1 || switched !== 1'b1 || tank <= 0.0) begin
            drain = 0.0;
        end else begin
            scale = fraction[drive];
            if (scale <= 0.0)
                $fatal(1, "siecar_bpsk: the driver runs at DRIVE %b, which has no +fraction_%b", drive, drive);
            drain = scale * on_current(tank);
        end
    end

endmodule
