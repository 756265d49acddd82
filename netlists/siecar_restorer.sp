.subckt siecar_restorer VDD VSS VRING VBN RO RO_B CAR

* THRESHOLD
* RO rises slowly and falls fast, so it is sliced at a quarter of VRING
* rather than at mid-swing. This puts the duty near 50% at every corner.
XRD1 VRING td1 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; 150 kohm units, 2.3 uA at the top code
XRD2 td1 td2 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; same unit
XRD3 td2 vth VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; same unit
XRD4 vth VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; same unit
XCD vth VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF holds vth against comparator kickback

* BIAS
XMT tailn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 5 uA, half the VBN diode
XMB pb VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 5 uA for the PMOS tail
XPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long to match the tail
XPT tailp pb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of XPB

* NMOS INPUT PAIR
XN1 mirp RO tailn VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; lvt for the low threshold at code 0
XN2 cmp vth tailn VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XN1
XP3 mirp mirp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide to keep mirp high at 1.62 V
XP4 cmp mirp VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XP3

* PMOS INPUT PAIR
* The NMOS pair alone is off while vth is below its threshold, so a PMOS
* pair works beside it into the same output node.
XP1 mirn RO tailp tailp sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; own well on tailp, no body effect
XP2 cmp vth tailp tailp sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XP1
XN3 mirn mirn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; mirror for 5 uA
XN4 cmp mirn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XN3

* OUTPUT
XN5 sq cmp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long so a low cmp leaks little
XP5 sq cmp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; light load on cmp
XN6 CAR sq VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the XOR and one clock pin
XP6 CAR sq VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the XOR and one clock pin

* WIRES
CW_td1 td1 VSS 1f ; wire
CW_td2 td2 VSS 1f ; wire
CW_vth vth VSS 3f ; wire
CW_pb pb VSS 2f ; wire
CW_tailn tailn VSS 2f ; wire
CW_tailp tailp VSS 2f ; wire
CW_mirp mirp VSS 2f ; wire
CW_mirn mirn VSS 2f ; wire
CW_cmp cmp VSS 3f ; wire
CW_sq sq VSS 2f ; wire
.ends siecar_restorer
