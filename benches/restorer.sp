SIECAR restorer: carrier duty with the ring near 28.5 MHz
.include ../netlists/siecar_ring.sp

.param vdd=1.8
.param vring=1.143

* SUPPLY AND BIAS
Vsupply supply 0 PWL(0 0 1u {vdd})
Rsupply supply vdd 0.2
Ibias vdd vbn 10u
Rshunt vdd vbn 100meg
XMBIAS vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RING
* VRING is set where the schematic ring, loaded by the drawn restorer, runs
* at 28.5 MHz at tt. The kit resistor (about 100 ohm) stands for the
* buffer's output impedance.
Vring ring_src 0 PWL(0 0 1u {vring})
XRSRC ring_src vring sky130_fd_pr__res_generic_po w=2 l=4.15
Xring vring 0 ro ro_b siecar_ring

* RESTORER AND ITS LOADS
Xdut vdd 0 vring vbn ro ro_b car siecar_restorer
Xmod car 0 0 0 vdd vdd mod sky130_fd_sc_hd__xor2_1
Xcount car 0 vdd 0 0 vdd vdd count sky130_fd_sc_hd__dfrtp_1
Cmod mod 0 2f
Ccount count 0 2f

.tran 0.1n 4u
.control
set wr_singlescale
set wr_vecnames
save v(car)
run
wrdata restorer.dat v(car)
.endc
.end
