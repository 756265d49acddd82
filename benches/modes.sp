SIECAR modes: standby with the code kept, then wakes at codes 0, 128 and 255
.include ../netlists/siecar_top.sp
.include tank_pad.sp
.include search_car.sp

.param vdd=1.8

* SUPPLY AND REFERENCES
* The bias source is switched with EN, as the system's bias generator is.
* Vsib senses the current into IBIAS.
Vsupply supply 0 PWL(0 0 1u {vdd})
Rsupply supply vdd 0.2
Vref ref_src 0 0.5
Rref ref_src vref 100
Ibias 0 bias_src PWL(0 0 1u 10u 2u 10u 2.001u 0 12u 0 12.001u 10u 16u 10u 16.001u 0
+ 16.5u 0 16.501u 10u 19.8u 10u 19.801u 0 20.3u 0 20.301u 10u)
Rshunt bias_src 0 100Meg
Vsib bias_src ibias 0

* EN
* Runs at code 128 from the supply ramp, standby from 2 to 12 us, then three
* wakes with 0.5 us of standby between them. Each wake holds for the 2 us
* limit and the cycles its final value is read from: ten at 5 MHz for code 0
* (the tuning floor rows read 5.57 MHz at worst, and a slower ring fails the
* reading rather than passing it), five coil cycles past the 3 us coil limit
* for code 128, ten at 35 MHz for code 255.
Ven en_src 0 PWL(0 0 1u {vdd} 2u {vdd} 2.001u 0 12u 0 12.001u {vdd} 16u {vdd} 16.001u 0
+ 16.5u 0 16.501u {vdd} 19.8u {vdd} 19.801u 0 20.3u 0 20.301u {vdd})
Ren en_src en 50

* CODE
* The search keeps its code through standby, so the bench sets each wake's
* code while EN is low: 128, then 0 at 2.5 us, 128 at 16.2 us, 255 at 20 us.
Vlogic logic 0 PWL(0 0 1u {vdd})
Vlow low 0 PWL(0 0 1u {vdd} 2.5u {vdd} 2.501u 0 16.2u 0 16.201u {vdd})
Vhigh high 0 PWL(0 0 20u 0 20.001u {vdd})
R7 low d7 1k
R6 high d6 1k
R5 high d5 1k
R4 high d4 1k
R3 high d3 1k
R2 high d2 1k
R1 high d1 1k
R0 high d0 1k
Rdrive1 logic drive1 1k
Rdrive0 logic drive0 1k
Rdata 0 data 50

* COIL AND COUNTER LOAD
Lcoil vdd coil 1u
Rcoil coil tank 8.95
Xpad tank 0 siecar_tank_pad
Xsearch car vdd 0 siecar_search_car

Xtop vdd 0 en drive1 drive0 vref ibias d7 d6 d5 d4 d3 d2 d1 d0 data car tank siecar_top

* Standby has no edge, so the step may grow to 5 ns there.
.tran 1n 22.7u 0 5n
.control
set wr_singlescale
set wr_vecnames
save v(car) i(lcoil) i(vsupply) i(vref) i(vsib) v(xtop.vring)
run
wrdata modes.dat v(car) i(lcoil) i(vsupply) i(vref) i(vsib) v(xtop.vring)
.endc
.end
