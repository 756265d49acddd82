.subckt siecar_ring VRING VSS RO RO_B

* STAGE 1
XN1 RO_B RO VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt so the pull-down still beats the resistor at 0.72 V, ss
XP1 RO_B RO VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sets the top of the tuning range, off below about 1 V
XR1 VRING RO_B VSS sky130_fd_pr__res_high_po w=0.35 l=200 ; about 200 kohm, pull-up while VRING is below the PMOS threshold
XC1 RO_B VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 ; 30 fF: RO_B also carries 11 fF of the macro's wiring to the restorer, so its node load is about the other stages'

* STAGE 2
XN2 n3 RO_B VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as stage 1
XP2 n3 RO_B VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as stage 1
XR2 VRING n3 VSS sky130_fd_pr__res_high_po w=0.35 l=200 ; same as stage 1
XC2 n3 VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; 40 fF stage load, light enough that code 255 clears 35 MHz at ss over mismatch

* STAGE 3
XN3 n4 n3 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as stage 1
XP3 n4 n3 VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as stage 1
XR3 VRING n4 VSS sky130_fd_pr__res_high_po w=0.35 l=200 ; same as stage 1
XC3 n4 VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; same as stage 2

* STAGE 4
XN4 n5 n4 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as stage 1
XP4 n5 n4 VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as stage 1
XR4 VRING n5 VSS sky130_fd_pr__res_high_po w=0.35 l=200 ; same as stage 1
XC4 n5 VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 ; same as stage 2

* STAGE 5
XN5 RO n5 VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; same as stage 1
XP5 RO n5 VRING VRING sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; same as stage 1
XR5 VRING RO VSS sky130_fd_pr__res_high_po w=0.35 l=200 ; same as stage 1
XC5 RO VSS sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 ; as stage 1, for RO's wiring to the restorer

.ends siecar_ring
