.subckt siecar_dac VDD VSS EN VREF D7 D6 D5 D4 D3 D2 D1 D0 VDAC

* SWITCH DRIVER SUPPLY
* The bit inverters and the termination switch's gate run from vdde, which
* EN's two inverters hold at VSS in standby. Pull-downs on every switch gate
* then open both switches of every leg, so the ladder floats on VREF.
XENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XVENa vdde enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; holds vdde at VSS in standby
XVEPa vdde enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; two bit inverters' worth, for the gate charge of a code step
XVENb vdde enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; second finger of XVENa
XVEPb vdde enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; second finger of XVEPa
* TERMINATION
XRT1 n0 mt VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; unit R, about 100 kohm, 610 um2 so its mismatch stays under 0.1%
XRT2 mt st VSS sky130_fd_pr__res_high_po w=1.41 l=432.34 ; unit shortened by 0.66 um, the 152 ohm of its switch
XMT st vdde VSS VSS sky130_fd_pr__nfet_01v8 W=5.0 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; on while EN is high, the VSS switch size, so the termination is 2R too

* BIT 0
XRA0 n0 m0 VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; unit R
XRB0 m0 s0 VSS sky130_fd_pr__res_high_po w=1.41 l=432.34 ; shortened unit, leg plus switch is exactly 2R
XMR0 s0 dp0 VREF VSS sky130_fd_pr__nfet_01v8 W=8.1 L=0.15 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78 ; VREF switch, wider for its lower Vgs so its 152 ohm equals XMG0
XMG0 s0 db0 VSS VSS sky130_fd_pr__nfet_01v8 W=5.0 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; VSS switch, 152 ohm at tt
XIAN0 db0 D0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter, drives two switch gates
XIAP0 db0 D0 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS for equal edges
XIBN0 dp0 db0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; second inverter gives the true phase
XIBP0 dp0 db0 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; twice the NMOS
XKA0 db0 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; opens the VSS switch in standby
XKB0 dp0 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; opens the VREF switch in standby

* BIT 1
XRS1 n0 n1 VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; series R between bit nodes
XRA1 n1 m1 VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; as in bit 0
XRB1 m1 s1 VSS sky130_fd_pr__res_high_po w=1.41 l=432.34 ; as in bit 0
XMR1 s1 dp1 VREF VSS sky130_fd_pr__nfet_01v8 W=8.1 L=0.15 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78 ; as in bit 0
XMG1 s1 db1 VSS VSS sky130_fd_pr__nfet_01v8 W=5.0 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as in bit 0
XIAN1 db1 D1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XIAP1 db1 D1 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in bit 0
XIBN1 dp1 db1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XIBP1 dp1 db1 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in bit 0
XKA1 db1 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XKB1 dp1 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0

* BIT 2
XRS2 n1 n2 VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; as in bit 1
XRA2 n2 m2 VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; as in bit 0
XRB2 m2 s2 VSS sky130_fd_pr__res_high_po w=1.41 l=432.34 ; as in bit 0
XMR2 s2 dp2 VREF VSS sky130_fd_pr__nfet_01v8 W=8.1 L=0.15 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78 ; as in bit 0
XMG2 s2 db2 VSS VSS sky130_fd_pr__nfet_01v8 W=5.0 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as in bit 0
XIAN2 db2 D2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XIAP2 db2 D2 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in bit 0
XIBN2 dp2 db2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XIBP2 dp2 db2 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in bit 0
XKA2 db2 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XKB2 dp2 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0

* BIT 3
XRS3 n2 n3 VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; as in bit 1
XRA3 n3 m3 VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; as in bit 0
XRB3 m3 s3 VSS sky130_fd_pr__res_high_po w=1.41 l=432.34 ; as in bit 0
XMR3 s3 dp3 VREF VSS sky130_fd_pr__nfet_01v8 W=8.1 L=0.15 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78 ; as in bit 0
XMG3 s3 db3 VSS VSS sky130_fd_pr__nfet_01v8 W=5.0 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as in bit 0
XIAN3 db3 D3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XIAP3 db3 D3 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in bit 0
XIBN3 dp3 db3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XIBP3 dp3 db3 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in bit 0
XKA3 db3 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XKB3 dp3 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0

* BIT 4
XRS4 n3 n4 VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; as in bit 1
XRA4 n4 m4 VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; as in bit 0
XRB4 m4 s4 VSS sky130_fd_pr__res_high_po w=1.41 l=432.34 ; as in bit 0
XMR4 s4 dp4 VREF VSS sky130_fd_pr__nfet_01v8 W=8.1 L=0.15 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78 ; as in bit 0
XMG4 s4 db4 VSS VSS sky130_fd_pr__nfet_01v8 W=5.0 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as in bit 0
XIAN4 db4 D4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XIAP4 db4 D4 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in bit 0
XIBN4 dp4 db4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XIBP4 dp4 db4 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in bit 0
XKA4 db4 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XKB4 dp4 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0

* BIT 5
XRS5 n4 n5 VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; as in bit 1
XRA5 n5 m5 VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; as in bit 0
XRB5 m5 s5 VSS sky130_fd_pr__res_high_po w=1.41 l=432.34 ; as in bit 0
XMR5 s5 dp5 VREF VSS sky130_fd_pr__nfet_01v8 W=8.1 L=0.15 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78 ; as in bit 0
XMG5 s5 db5 VSS VSS sky130_fd_pr__nfet_01v8 W=5.0 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as in bit 0
XIAN5 db5 D5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XIAP5 db5 D5 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in bit 0
XIBN5 dp5 db5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XIBP5 dp5 db5 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in bit 0
XKA5 db5 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XKB5 dp5 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0

* BIT 6
XRS6 n5 n6 VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; as in bit 1
XRA6 n6 m6 VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; as in bit 0
XRB6 m6 s6 VSS sky130_fd_pr__res_high_po w=1.41 l=432.34 ; as in bit 0
XMR6 s6 dp6 VREF VSS sky130_fd_pr__nfet_01v8 W=8.1 L=0.15 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78 ; as in bit 0
XMG6 s6 db6 VSS VSS sky130_fd_pr__nfet_01v8 W=5.0 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as in bit 0
XIAN6 db6 D6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XIAP6 db6 D6 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in bit 0
XIBN6 dp6 db6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XIBP6 dp6 db6 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in bit 0
XKA6 db6 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XKB6 dp6 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0

* BIT 7
XRS7 n6 VDAC VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; as in bit 1
XRA7 VDAC m7 VSS sky130_fd_pr__res_high_po w=1.41 l=433 ; as in bit 0
XRB7 m7 s7 VSS sky130_fd_pr__res_high_po w=1.41 l=432.34 ; as in bit 0
XMR7 s7 dp7 VREF VSS sky130_fd_pr__nfet_01v8 W=8.1 L=0.15 nf=1 ad=2.349 as=2.349 pd=16.78 ps=16.78 ; as in bit 0
XMG7 s7 db7 VSS VSS sky130_fd_pr__nfet_01v8 W=5.0 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; as in bit 0
XIAN7 db7 D7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XIAP7 db7 D7 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in bit 0
XIBN7 dp7 db7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XIBP7 dp7 db7 vdde vdde sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; as in bit 0
XKA7 db7 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0
XKB7 dp7 enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as in bit 0

.ends siecar_dac
