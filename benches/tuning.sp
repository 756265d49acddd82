SIECAR tuning: restorer output at codes 0 and 255
.include loaded_core.sp

.param vdd=1.8

* SUPPLY AND REFERENCES
Vsupply supply 0 PWL(0 0 1u {vdd})
Rsupply supply vdd 0.2
Vlogic logic 0 PWL(0 0 1u {vdd})
Vref ref_src 0 0.5
Rref0 ref_src vref0 100
Rref255 ref_src vref255 100
Ibias0 0 ibias0 10u
Rshunt0 ibias0 0 100Meg
Ibias255 0 ibias255 10u
Rshunt255 ibias255 0 100Meg

* CODE 0
Rl0_7 0 l0_7 1k
Rl0_6 0 l0_6 1k
Rl0_5 0 l0_5 1k
Rl0_4 0 l0_4 1k
Rl0_3 0 l0_3 1k
Rl0_2 0 l0_2 1k
Rl0_1 0 l0_1 1k
Rl0_0 0 l0_0 1k
Xlow vdd 0 vref0 ibias0 l0_7 l0_6 l0_5 l0_4 l0_3 l0_2 l0_1 l0_0 car0 loaded_core

* CODE 255
Rh_7 logic h_7 1k
Rh_6 logic h_6 1k
Rh_5 logic h_5 1k
Rh_4 logic h_4 1k
Rh_3 logic h_3 1k
Rh_2 logic h_2 1k
Rh_1 logic h_1 1k
Rh_0 logic h_0 1k
Xhigh vdd 0 vref255 ibias255 h_7 h_6 h_5 h_4 h_3 h_2 h_1 h_0 car255 loaded_core

.tran 1n 5u
.control
set wr_singlescale
set wr_vecnames
run
wrdata tuning.dat v(car0) v(car255)
.endc
.end
