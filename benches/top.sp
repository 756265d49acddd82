SIECAR top: drawn macro at codes 0 and 255, driven through its own pins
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

* CODE, ENABLE, DRIVE AND DATA
* As in the tuning deck: code 0 from the supply ramp, counted from 1.8 to
* 3 us, then code 255 from 3 us, counted from 3.4 to 3.7 us. The driver runs
* at full drive into the coil throughout, and DATA stays low.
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
Rdrive1 vdd drive1 1k
Rdrive0 vdd drive0 1k
Rdata data 0 50

* MACRO AND LOADS
Xtop vdd 0 en drive1 drive0 vref ibias d7 d6 d5 d4 d3 d2 d1 d0 data car tank siecar_top
Xsearch car vdd 0 siecar_search_car
Xpad tank 0 siecar_tank_pad
Lcoil vdd coil 1u
Rcoil coil tank 8.95

.tran 1n 3.7u
.control
set wr_singlescale
set wr_vecnames
save v(car)
run
wrdata tuning.dat v(car)
.endc
.end
