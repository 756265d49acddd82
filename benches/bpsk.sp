SIECAR BPSK: modulator, drawn driver, tank and coil alone, eight bits at 2.85 Mb/s
.include ../netlists/siecar_modulator.sp
.include tank_pad.sp

.param vdd=1.8

* SUPPLY AND BIAS
Vsupply supply 0 PWL(0 0 1u {vdd})
Rsupply supply vdd 0.2
Ibias vdd vbn 10u
Rshunt vdd vbn 100meg
XMBIAS vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ren vdd en 1k
Rdrive1 vdd drive1 1k
Rdrive0 vdd drive0 1k

* CARRIER AND DATA
* The carrier stands for the restorer's CAR. DATA sends A6 (1010 0110) from
* 2.2 us, once the driver's bias has settled, one bit every 350.877 ns.
Vcar car_src 0 PULSE(0 {vdd} 1.2u 1n 1n {0.5/28.5e6-1n} {1/28.5e6})
Rcar car_src car 1k
Vdata data_src 0 PWL(0 0 2.2u 0 2.201u {vdd} 2.5509u {vdd} 2.5519u 0 2.9018u 0 2.9028u {vdd}
+ 3.2526u {vdd} 3.2536u 0 3.9544u 0 3.9554u {vdd} 4.6561u {vdd} 4.6571u 0)
Rdata data_src data 50

* CHAIN
* Vsense reads the driver's drain current.
Xmod vdd 0 car data mod siecar_modulator
Xdut vdd 0 en drive1 drive0 vbn mod drain siecar_driver
Vsense tank drain 0
Xtank vdd tank siecar_tank
Xpad tank 0 siecar_tank_pad
Lcoil vdd coil 1u
Rcoil coil tank 8.95

* TANK PHASE
* A second tank with its driver off, for the small-signal phase of the coil
* current against the drain current at the carrier.
Rmodoff modoff 0 1k
Xoff vdd 0 en drive1 drive0 vbn modoff tankoff siecar_driver
Xtankoff vdd tankoff siecar_tank
Xpadoff tankoff 0 siecar_tank_pad
Lcoiloff vdd coiloff 1u
Rcoiloff coiloff tankoff 8.95
Itest tankoff 0 dc 0 ac 1

.control
set wr_singlescale
set wr_vecnames
save v(car) i(lcoil) i(vsense) i(lcoiloff)
tran 0.1n 5.1u 0 0.5n
wrdata bpsk.dat v(car) i(lcoil) i(vsense)
ac lin 3 28.499Meg 28.501Meg
let phase_deg = 180 / pi * cph(i(lcoiloff))
wrdata bpsk_ac.dat phase_deg
.endc
.end
