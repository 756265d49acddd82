.subckt siecar_restorer VDD VSS VRING VBN RO RO_B CAR

* THRESHOLD
* RO rises slowly and falls fast, so it is sliced at a quarter of VRING
* rather than at mid-swing. This puts the duty near 50% at every corner.
XRD1 VRING td1 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; 150 kohm units, 2.3 uA at the top code
XRD2 td1 td2 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; same unit
XRD3 td2 vth VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; same unit
XRD4 vth VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; same unit
XRDL VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; dummy unit, left end of the array
XRDR VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; dummy unit, right end of the array
XCD vth VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF holds vth against comparator kickback

* BIAS
XMT tailn VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA, a copy of the VBN diode, for a fast cmp edge on drawn wiring
XMB pb VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA for the PMOS tail, same as XMT
XPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long to match the tail
XPT tailp pb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; copy of XPB

* NMOS INPUT PAIR
* Each device is two halves, interdigitated as a b b a between dummies.
XN1a mirp RO tailn VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt for the low threshold at code 0
XN1b mirp RO tailn VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; second half of XN1
XN2a cmp vth tailn VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XN1
XN2b cmp vth tailn VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XN1
XDN1a VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dummy, row end
XDN1b VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dummy, row end
XP3a mirp mirp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide to keep mirp high at 1.62 V
XP3b mirp mirp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second half of XP3
XP4a cmp mirp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XP3
XP4b cmp mirp VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XP3
XDP1a VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy, row end
XDP1b VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy, row end

* PMOS INPUT PAIR
* The NMOS pair alone is off while vth is below its threshold, so a PMOS
* pair works beside it into the same output node.
XP1a mirn RO tailp tailp sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; own well on tailp, no body effect
XP1b mirn RO tailp tailp sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second half of XP1
XP2a cmp vth tailp tailp sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XP1
XP2b cmp vth tailp tailp sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches XP1
XDP2a tailp tailp tailp tailp sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy on its well, since a VDD source would forward-bias it
XDP2b tailp tailp tailp tailp sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; dummy on its well
XN3a mirn mirn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; mirror for 5 uA
XN3b mirn mirn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; second half of XN3
XN4a cmp mirn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches XN3
XN4b cmp mirn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; matches XN3
XDN2a VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; dummy, row end
XDN2b VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; dummy, row end

* OUTPUT
* cmp slews slowly, so the first inverter switches near mid-supply. A high
* threshold there delays the rising carrier edge and shortens the duty.
XN5a sq cmp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of a W=1 pull-down, which brings the threshold down toward mid-supply
XN5b sq cmp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; second half
XP5a sq cmp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of a W=2 pull-up, which sets the threshold for 50% duty at ss
XP5b sq cmp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; second half
XN6 CAR sq VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the XOR and one clock pin
XP6 CAR sq VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the XOR and one clock pin
.ends siecar_restorer
