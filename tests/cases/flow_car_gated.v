module siecar_search_macro (CAR,
    CLK_REF,
    D0);
 input CAR;
 input CLK_REF;
 output D0;

 wire car_run;
 wire car_clock;
 wire \search.gate_car ;

 // CAR in a comment: .CLK(CAR)
 sky130_fd_sc_hd__dlclkp_1 \search.car_gate.kit_gate  (.CLK(CAR),
    .GATE(car_run),
    .GCLK(car_clock));
 sky130_fd_sc_hd__dfrtp_1 \search.gate_car$_DFF_PN0_  (.D(\search.gate_meta ),
    .RESET_B(CLK_REF),
    .CLK(car_clock),
    .Q(\search.gate_car ));
 sky130_fd_sc_hd__buf_1 CARRY_out (.A(\search.CAR_x ),
    .X(D0));
endmodule
