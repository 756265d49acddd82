SIECAR settling: full-scale code steps at 3 us, 0 to 255 and 255 to 0
.include loaded_core.sp

.param vdd=1.8

* SUPPLY AND REFERENCES
Vsupply supply 0 PWL(0 0 1u {vdd})
Rsupply supply vdd 0.2
Vref ref_src 0 0.5
Rref_up ref_src vref_up 100
Rref_down ref_src vref_down 100
Ibias_up 0 ibias_up 10u
Rshunt_up ibias_up 0 100Meg
Ibias_down 0 ibias_down 10u
Rshunt_down ibias_down 0 100Meg

* CODE STEPS
Vup up 0 PWL(0 0 3u 0 3.001u {vdd})
Vdown down 0 PWL(0 0 1u {vdd} 3u {vdd} 3.001u 0)
Ru_7 up u_7 1k
Ru_6 up u_6 1k
Ru_5 up u_5 1k
Ru_4 up u_4 1k
Ru_3 up u_3 1k
Ru_2 up u_2 1k
Ru_1 up u_1 1k
Ru_0 up u_0 1k
Rd_7 down d_7 1k
Rd_6 down d_6 1k
Rd_5 down d_5 1k
Rd_4 down d_4 1k
Rd_3 down d_3 1k
Rd_2 down d_2 1k
Rd_1 down d_1 1k
Rd_0 down d_0 1k
Xup vdd 0 vref_up ibias_up u_7 u_6 u_5 u_4 u_3 u_2 u_1 u_0 car_up loaded_core
Xdown vdd 0 vref_down ibias_down d_7 d_6 d_5 d_4 d_3 d_2 d_1 d_0 car_down loaded_core

.tran 1n 7u
.control
set wr_singlescale
set wr_vecnames
run
wrdata settling.dat v(car_up) v(car_down)
.endc
.end
