// Real-number model of the BPSK output: XOR, class-B driver and the coil's tank.
`timescale 1ns/1ps

module siecar_bpsk (
    input car,
    input data
);

    // DRIVE
    // The XOR flips the carrier with DATA, and the drain turns on after the
    // XOR-to-drain delay. An on drain carries the saturated current ion, or
    // g_on times its voltage where the tank swings it below ion / g_on.
    real delay = 1.5e-9;   // s, CAR to drain current
    real ion   = 1.2e-3;   // A, saturated on-current
    real g_on  = 1.0;      // A/V, on-conductance near 0 V
    real vdd   = 1.8;      // V

    // TANK
    //   i'' + (w0 / q) i' + w0^2 i = w0^2 drain
    //   v_tank = vdd - L i' - R i
    // The coil current i is a second-order low-pass of the drain current, with
    // the resonance and Q of the tank's small-signal run. The drain voltage is
    // read across the coil (1 uH and 8.95 ohm, off chip).
    real f_tank = 28.5e6;  // Hz
    real q_tank = 20.0;
    real coil_l = 1e-6;    // H
    real coil_r = 8.95;    // ohm

    // The drain current is held over each step of STEP ns and the tank
    // solved exactly across it.
    localparam real STEP = 0.05;

    reg  drive = 1'b0;
    real drain = 0.0;      // A
    real coil  = 0.0;      // A, coil current
    real slope = 0.0;      // A/s, its derivative
    real tank  = 1.8;      // V, drain voltage

    initial begin
        void'($value$plusargs("delay=%f", delay));
        void'($value$plusargs("ion=%f", ion));
        void'($value$plusargs("g_on=%f", g_on));
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("f_tank=%f", f_tank));
        void'($value$plusargs("q_tank=%f", q_tank));
        if (q_tank <= 0.5)
            $fatal(1, "siecar_bpsk: a tank Q of %g is not underdamped", q_tank);
        if (ion <= 0.0 || g_on <= 0.0)
            $fatal(1, "siecar_bpsk: ion and g_on must be positive");
        tank = vdd;
    end

    always @(car or data)
        drive <= #(delay * 1e9) car ^ data;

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
            tank  = vdd - coil_l * slope - coil_r * coil;
        end
    endtask

    always begin
        #(STEP);
        step_tank(STEP * 1e-9);
        if (drive !== 1'b1)
            drain = 0.0;
        else if (tank <= 0.0)
            drain = 0.0;
        else
            drain = (g_on * tank < ion) ? g_on * tank : ion;
    end

endmodule
