SIECAR settling: full-scale code steps, 0 to 255 at 2.5 us and 255 to 0 at 4.9 us
.include loaded_core.sp

.param vdd=1.8

* SUPPLY AND REFERENCES
Vsupply supply 0 PWL(0 0 1u {vdd})
Rsupply supply vdd 0.2
Vref ref_src 0 0.5
Rref ref_src vref 100
Ibias 0 ibias 10u
Rshunt ibias 0 100Meg

* CODE STEPS
* Code 0 comes up with the supply and steps to 255 once settled. Each code
* then holds for the 2 us limit and the ten cycles that the measurement
* averages for the final frequency, counted at 35 MHz for 255 (2.4 us) and
* at the 3 MHz floor for code 0 (5.5 us). Code 255 goes first and holds no
* longer than that because its fast edges cost most of the run.
Vcode code 0 PWL(0 0 2.5u 0 2.501u {vdd} 4.9u {vdd} 4.901u 0)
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

.tran 1n 10.4u
.control
set wr_singlescale
set wr_vecnames
save v(car)
run
wrdata settling.dat v(car)
.endc
.end
