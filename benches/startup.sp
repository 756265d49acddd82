SIECAR start-up: whole circuit from the supply ramp at the reset code 1000_0000
.include ../netlists/siecar_top.sp
.include tank_pad.sp
.include search_car.sp

.param vdd=1.8

* SUPPLY AND REFERENCES
Vsupply supply 0 PWL(0 0 1u {vdd})
Rsupply supply vdd 0.2
Vref ref_src 0 0.5
Rref ref_src vref 100
Ibias 0 ibias 10u
Rshunt ibias 0 100Meg

* RESET CODE, IDLE DATA, RUN AND FULL DRIVE
Vlogic logic 0 PWL(0 0 1u {vdd})
R7 logic d7 1k
R6 0 d6 1k
R5 0 d5 1k
R4 0 d4 1k
R3 0 d3 1k
R2 0 d2 1k
R1 0 d1 1k
R0 0 d0 1k
Rdata 0 data 50

* COIL AND COUNTER LOAD
Lcoil vdd coil 1u
Rcoil coil tank 8.95
Xpad tank 0 siecar_tank_pad
Xsearch car vdd 0 siecar_search_car

Ren logic en 1k
Rdrive1 logic drive1 1k
Rdrive0 logic drive0 1k
Xtop vdd 0 en drive1 drive0 vref ibias d7 d6 d5 d4 d3 d2 d1 d0 data car tank siecar_top

.tran 1n 6u
.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.dat v(car)
.endc
.end
