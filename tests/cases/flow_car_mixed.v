module siecar_search_macro (CAR,
    D0);
 input CAR;
 output D0;

 sky130_fd_sc_hd__dfrtp_1 \search.gate_meta$_DFF_PN0_  (.D(D0),
    .RESET_B(D0),
    .CLK( CAR ),
    .Q(D0));
 sky130_fd_sc_hd__dlclkp_1 \search.car_gate.kit_gate  (.CLK(CAR),
    .GATE(D0),
    .GCLK(car_clock));
 sky130_fd_sc_hd__dlclkp_1 \search.wrong_pin  (.CLK(D0),
    .GATE(CAR),
    .GCLK(other_clock));
endmodule
