module siecar_search_macro (CAR,
    D0);
 input CAR;
 output D0;

 wire clknet_0_CAR;

 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_CAR (.A(CAR),
    .X(clknet_0_CAR));
 sky130_fd_sc_hd__dfrtp_1 \search.count_car[0]$_DFFE_PN0P_  (.D(D0),
    .RESET_B(D0),
    .CLK(clknet_0_CAR),
    .Q(D0));
endmodule
