// Real-number model of the analog macro siecar_top, with the macro's pins.
`timescale 1ns/1ps

module siecar_top (
    input  real VDD,
    input  real VSS,
    input       EN,
    input       DRIVE1,
    input       DRIVE0,
    input  real VREF,    // V
    input  real IBIAS,   // A, sunk by the IP
    input       D7, D6, D5, D4, D3, D2, D1, D0,
    input       DATA,
    output      CAR,
    output real TANK     // V
);

    // SUPPLY AND REFERENCES
    // The blocks run while VDD is inside its range and IBIAS brings the bias,
    // and stop as in standby otherwise. The curve was fitted with VREF at
    // 0.500 V and does not follow it, so VREF elsewhere is reported.
    localparam real VDD_LOW   = 1.62;
    localparam real VDD_HIGH  = 1.98;
    localparam real VREF_GIVEN = 0.5;
    localparam real IBIAS_LOW = 5e-6;    // half the 10 uA bias

    wire powered = (VDD - VSS) >= VDD_LOW - 1e-3;
    wire biased  = IBIAS >= IBIAS_LOW;
    wire on      = (EN === 1'b1) && powered && biased;

    reg high_seen = 1'b0;
    reg vref_seen = 1'b0;

    always @(VDD or VSS) begin
        if (VDD - VSS > VDD_HIGH + 1e-3 && !high_seen)
            $error("siecar_top: VDD is %.3f V, above its %.2f V range", VDD - VSS, VDD_HIGH);
        high_seen = (VDD - VSS > VDD_HIGH + 1e-3);
    end

    always @(VREF or on) begin
        if (on && (VREF - VREF_GIVEN > 0.01 * VREF_GIVEN || VREF_GIVEN - VREF > 0.01 * VREF_GIVEN) && !vref_seen)
            $error("siecar_top: VREF is %.3f V, and the model's curve holds at %.3f V only", VREF, VREF_GIVEN);
        vref_seen = on && (VREF - VREF_GIVEN > 0.01 * VREF_GIVEN || VREF_GIVEN - VREF > 0.01 * VREF_GIVEN);
    end

    // BLOCKS
    siecar_carrier carrier (.code({D7, D6, D5, D4, D3, D2, D1, D0}), .on(on), .car(CAR));
    siecar_bpsk    bpsk (.car(CAR), .data(DATA), .on(on), .drive({DRIVE1, DRIVE0}), .supply(VDD - VSS),
                         .tank(TANK));

endmodule
