.subckt siecar_restorer VDD VSS EN VRING VBN RO RO_B CAR

* THRESHOLD
* RO rises slowly and falls fast, so it is sliced at a quarter of VRING
* rather than at mid-swing. With the ring at 28.5 MHz the drawn block reads
* 49.0% (ss_cold) to 52.0% (ff_cold) of duty.
XRD1 VRING td1 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; 150 kohm units, 2.3 uA at the top code
XRD2 td1 td2 VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; same unit
XRD3 td2 vth VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; same unit
XRD4 vth VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; same unit
XRDL VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; dummy unit, left end of the array
XRDR VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=150 ; dummy unit, right end of the array
XCD vth VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF holds vth against comparator kickback

* BIAS
XMB pb VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA, half the VBN diode, to save supply current
XPB pb pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; unit of the tail, long for matching
XPTa tailp pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four units of XPB, 20 uA
XPTb tailp pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; second unit
XPTc tailp pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; third unit
XPTd tailp pb VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; fourth unit

* INPUT PAIR AND MIRROR
* A PMOS pair alone, because vth sits below an NMOS threshold. An NMOS pair
* beside it with its PMOS mirror released slowly when RO fell, which moved
* the duty by 6 to 8% between the corners of the drawn block. Each device is
* two halves, interdigitated as a b b a between dummies.
XP1a mirn RO tailp tailp sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; own well on tailp, no body effect; gate area on RO no more than the two pairs had
XP1b mirn RO tailp tailp sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; second half of XP1
XP2a cmp vth tailp tailp sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XP1
XP2b cmp vth tailp tailp sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches XP1
XDP2a tailp tailp tailp tailp sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; dummy on its well, since a VDD source would forward-bias it
XDP2b tailp tailp tailp tailp sky130_fd_pr__pfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; dummy on its well
XN3a mirn mirn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; four times the old area; L=2 matched better but released cmp too slowly
XN3b mirn mirn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; second half of XN3
XN4a cmp mirn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XN3
XN4b cmp mirn VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches XN3
XDN2a VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dummy, row end
XDN2b VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dummy, row end

* OUTPUT
* cmp slews slowly, so the first inverter switches near mid-supply. A high
* threshold there delays the rising carrier edge and shortens the duty.
XN5a sq cmp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of a W=1 pull-down, which brings the threshold down toward mid-supply
XN5b sq cmp VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; second half
XP5a sq cmp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; half of a W=2 pull-up, threshold near mid-supply
XP5b sq cmp VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; second half
XN6 CAR sq VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; drives the XOR and one clock pin
XP6 CAR sq VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives the XOR and one clock pin

* STANDBY
* With EN low every inner node is pulled to a rail, cmp low so that CAR
* rests low. tailp goes to VSS, not VDD, because the pair would then conduct
* from VDD into the held cmp. mirn and sq are held by the switches below and
* by XP5.
XNE enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, smallest
XPE enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static, smallest
XSTP tailp enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; smallest, for the least load on the node it holds
XSMN mirn enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; smallest
XSC cmp enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; smallest
XSPB pb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; smallest, turns the tail off
.ends siecar_restorer
