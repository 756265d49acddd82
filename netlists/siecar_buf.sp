.subckt siecar_buf VDD VSS EN IBIAS VREF VDAC VRING VBN

* STANDBY
* The bias source on IBIAS is off in standby. VBN and VRING go to VSS, and
* VBP and out1 to VDD, so the tail and the pass device are off and the ring
* stops. The mirror nodes rest on their diodes, and the pair's tail on the
* pair, with no current to hold it at a rail.
XENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
XENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives three small gates
XSBN VBN enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; VBN to VSS, off every mirror of the IP
XSBP VBP EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; tail off
XSO1 out1 EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pass device off
XSVR VRING enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pulls VRING down and holds the ring stopped
* BIAS
XMB0 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; reference diode for every VBN mirror, 10 uA per 2 um
XRBN IBIAS VBN VSS sky130_fd_pr__res_high_po w=1.41 l=4 ; short poly link, so IBIAS and VBN stay two nets
XMB1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 5 uA into the PMOS diode
XMB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt keeps the tail in saturation at 1.62 V, drawn in the mirrors' row

* INPUT STAGE
XMT1 tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; tail, two copies of the diode for 10 uA
XMT2 tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; second copy
XMI1 na VDAC tail tail sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; lvt with its body on the tail, input near 0.25 V; four times the area of 8/1 to cut the VRING offset, W=16 L=2 lost 8 degrees
XMI2 nb FB tail tail sky130_fd_pr__pfet_01v8_lvt W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; matches XMI1
XMD1 na na VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; L=2 for low systematic offset, area for a low random one
XMD2 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches XMD1

* MIRRORS TO OUT1
* A current-mirror OTA, because a simple mirror-load pair cannot lift its
* output above about 0.95 V at this input level and the pass gate needs 1.6 V.
XMM1 nc na VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1:1 copy of XMD1
XMP1 nc nc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; lvt for headroom at 1.62 V
XMP2 out1 nc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches XMP1
XMM2 out1 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches XMM1

* PASS DEVICE AND COMPENSATION
XMPS VRING out1 VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 555 uA with 0.22 V across it at ss_cold
XCC out1 cz sky130_fd_pr__cap_mim_m3_1 W=19 L=19 ; 0.7 pF Miller; 16 um left 53.8 degrees at ff_cold once drawn
XRZ cz VRING VSS sky130_fd_pr__res_high_po w=1.41 l=30 ; 7 kohm nulling resistor

* MINIMUM LOAD
XML1 VRING VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 10 uA, a sink costs less than a low-ohm divider
XML2 VRING VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; second 10 uA

* FEEDBACK DIVIDER
* Gain 2.816 (9 units over 4.955), trimmed for the OTA's -3 mV offset.
* The stability bench breaks the loop across XRA9 (fa8 to FB) and keeps a
* replica of its size, so the two must change together.
XRA1 VRING fa1 VSS sky130_fd_pr__res_high_po w=1.41 l=68.2 ; 16 kohm unit
XRA2 fa1 fa2 VSS sky130_fd_pr__res_high_po w=1.41 l=68.2
XRA3 fa2 fa3 VSS sky130_fd_pr__res_high_po w=1.41 l=68.2
XRA4 fa3 fa4 VSS sky130_fd_pr__res_high_po w=1.41 l=68.2
XRA5 fa4 fa5 VSS sky130_fd_pr__res_high_po w=1.41 l=68.2
XRA6 fa5 fa6 VSS sky130_fd_pr__res_high_po w=1.41 l=68.2
XRA7 fa6 fa7 VSS sky130_fd_pr__res_high_po w=1.41 l=68.2
XRA8 fa7 fa8 VSS sky130_fd_pr__res_high_po w=1.41 l=68.2
XRA9 fa8 FB VSS sky130_fd_pr__res_high_po w=1.41 l=68.2
XRB1 FB fb1 VSS sky130_fd_pr__res_high_po w=1.41 l=68.2
XRB2 fb1 fb2 VSS sky130_fd_pr__res_high_po w=1.41 l=68.2
XRB3 fb2 fb3 VSS sky130_fd_pr__res_high_po w=1.41 l=68.2
XRB4 fb3 fb4 VSS sky130_fd_pr__res_high_po w=1.41 l=68.2
XRB5 fb4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=65.15 ; shortened unit sets the ratio

* OFFSET
* The ladder's output resistance is R at every code, so ROFF = 0.934 R to
* VREF adds 0.72 V at the output as a ratio, not a current.
XROFF VDAC VREF VSS sky130_fd_pr__res_high_po w=1.41 l=404.3 ; 0.934 of the ladder unit

.ends siecar_buf
