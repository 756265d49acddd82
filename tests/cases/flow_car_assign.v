module siecar_search_macro (CAR,
    D0);
 input CAR;
 output D0;

 wire car_copy;

 assign car_copy = CAR;
 sky130_fd_sc_hd__dlclkp_1 \search.car_gate.kit_gate  (.CLK(CAR),
    .GATE(D0),
    .GCLK(car_clock));
endmodule
