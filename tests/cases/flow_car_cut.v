module siecar_search_macro (CAR,
    CLK_REF,
    D0);
 input CAR;
 input CLK_REF;
 output D0;

 wire car_run;
