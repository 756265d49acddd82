module siecar_search_macro (CAR,
    D0);
 input CAR;
 output D0;

 sky130_fd_sc_hd__buf_1 out (.A(CARRY),
    .X(D0));
endmodule
