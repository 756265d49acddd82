SIECAR driver on-current: the drawn driver alone, drain held at VDD

* SUPPLY AND BIAS
Vsup vsup 0 PWL(0 0 1u {vdd})
Rsup vsup vdd 0.1
Ibias vdd vbn 10u
Rshunt vdd vbn 100meg
XMBIAS vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CARRIER THROUGH THE MODULATOR
Vcar carsrc 0 PULSE(0 {vdd} 1.2u 1n 1n {0.5/28.5e6-1n} {1/28.5e6})
Rcar carsrc car 1k
Vdata datasrc 0 0
Rdata datasrc data 1k
XMODULATOR car data 0 0 vdd vdd mod sky130_fd_sc_hd__xor2_1

* MODE INPUTS
Ren vdd en 1k
Rdrive1 vdd drive1 1k
Rdrive0 vdd drive0 1k

* DRIVER
XDUT vdd 0 en drive1 drive0 vbn mod drain siecar_driver
Rdrain vdd drain 10

* A 0.5 ns step limit reads ion_ma within 0.05% of a 0.1 ns one at tt and
* ss_cold, in a third of the time.
.tran 0.5n 2.1u
.control
save v(vdd) v(drain) v(xdut.gate_a)
run

* ON-CURRENT
* The window is the middle 8 ns of the 25th on-pulse (2.04 us), centred
* between the gate's 0.5 V crossings, where the gate has settled at vg. The
* bias has settled by the 21st pulse.
meas tran gate_up when v(xdut.gate_a)=0.5 rise=25
meas tran gate_down when v(xdut.gate_a)=0.5 fall=25
let open_at = 0.5*(gate_up + gate_down) - 4n
let close_at = open_at + 8n
let ion_drain = (v(vdd) - v(drain))*100
meas tran ion_ma avg ion_drain from=$&open_at to=$&close_at
.endc
.end
