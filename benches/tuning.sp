SIECAR tuning: restorer output at codes 0 and 255
.include loaded_core.sp

.param vdd=1.8

* SUPPLY AND REFERENCES
Vsupply supply 0 PWL(0 0 1u {vdd})
Rsupply supply vdd 0.2
Vref ref_src 0 0.5
Rref ref_src vref 100
Ibias 0 ibias 10u
Rshunt ibias 0 100Meg

* CODE
* Code 0 from the supply ramp, counted from 1.8 to 3 us (it holds within
* 0.01% from 1.4 us at ss_cold), then code 255 from 3 us, counted from 3.4
* to 3.7 us. One core steps rather than two running side by side, because two
* rings in one deck make each other's time steps. Code 255 is the costly
* part (16 s of a 23 s run at tt held to 4 us), so it gets the settling rows'
* worst (0.27 us) with margin and at least 12 cycles. At tt this reads 0.008%
* below a count from 3.5 to 4 us.
Vcode code 0 PWL(0 0 3u 0 3.001u {vdd})
R7 code d7 1k
R6 code d6 1k
R5 code d5 1k
R4 code d4 1k
R3 code d3 1k
R2 code d2 1k
R1 code d1 1k
R0 code d0 1k
Ren vdd en 1k
Xcore vdd 0 en vref ibias d7 d6 d5 d4 d3 d2 d1 d0 car loaded_core

.tran 1n 3.7u
.control
set wr_singlescale
set wr_vecnames
save v(car)
run
wrdata tuning.dat v(car)
.endc
.end
