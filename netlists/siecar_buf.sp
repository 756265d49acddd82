.subckt siecar_buf VDD VSS IBIAS VREF VDAC VRING VBN
* Two-stage Miller buffer: VRING = 0.72 + 0.68*code/256.
* Non-inverting input is VDAC itself (ladder, source resistance R) with ROFF from VDAC to VREF:
*   VP = (VDAC*ROFF + VREF*R)/(R+ROFF), ROFF = 0.934 R; gain 1+RA/RB = 2.816 (RA 9 units, RB 4 units + one shortened);
*   the ratios are trimmed for the OTA's systematic offset (~ -3 mV at its input).
* Stage 1: low-Vt PMOS pair (bodies on its tail node; the plain pfet's |Vt| ~1.1 V leaves no tail headroom at 1.62 V) into NMOS diodes, mirrored 1:1 (current-mirror OTA),
*   so its output can rise to VDD for the PMOS pass device at light load.
* Stage 2: PMOS pass device VDD -> VRING; Miller cap with nulling resistor from its gate to VRING.
* Bias: IBIAS (10 uA in) into the reference diode nfet W=2 L=2; VBN is its gate (exported).
*
* reference diode (fixed interface): drain IBIAS, gate VBN, tied through poly
XMB0 IBIAS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBN IBIAS VBN VSS sky130_fd_pr__res_high_po w=1.41 l=4
* PMOS bias: 5 uA from VBN (W=1 per 5 uA) into a PMOS diode
XMB1 VBP VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail 10 uA: two copies of the PMOS diode
XMT1 tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: VDAC (non-inverting) on XMI1, FB (inverting) on XMI2
XMI1 na VDAC tail tail sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMI2 nb FB tail tail sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS diode loads
XMD1 na na VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 nb nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirrors: na -> PMOS mirror -> OUT1 (up), nb -> OUT1 (down)
XMM1 nc na VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP1 nc nc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 out1 nc VDD VDD sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMM2 out1 nb VSS VSS sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pass device
XMPS VRING out1 VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.35 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* Miller compensation: CC from out1 through RZ to VRING
XCC out1 cz sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XRZ cz VRING VSS sky130_fd_pr__res_high_po w=1.41 l=30
* minimum load: 20 uA sink mirrored from VBN
XML1 VRING VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XML2 VRING VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* feedback divider: RA = 9 units VRING->FB, RB = 4 units + one of l=65.15 FB->VSS (unit w=1.41 l=68.2, ~16 kohm).
* benches/stability.sp probes the loop across XRA9 (nets fa8 and FB) and keeps a replica of its w/l: keep them in step.
XRA1 VRING fa1 VSS sky130_fd_pr__res_high_po w=1.41 l=68.2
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
XRB5 fb4 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=65.15
* input network: ROFF = 0.934 R (ladder unit w=1.41 l=433) from VDAC to VREF
XROFF VDAC VREF VSS sky130_fd_pr__res_high_po w=1.41 l=404.3
* WIRE LOADS
CW_VBP VBP VSS 5f    $ wire
CW_tail tail VSS 4f    $ wire
CW_na na VSS 3f    $ wire
CW_nb nb VSS 3f    $ wire
CW_nc nc VSS 3f    $ wire
CW_out1 out1 VSS 6f    $ wire
CW_cz cz VSS 2f    $ wire
CW_FB FB VSS 4f    $ wire
CW_fa1 fa1 VSS 2f    $ wire
CW_fa2 fa2 VSS 2f    $ wire
CW_fa3 fa3 VSS 2f    $ wire
CW_fa4 fa4 VSS 2f    $ wire
CW_fa5 fa5 VSS 2f    $ wire
CW_fa6 fa6 VSS 2f    $ wire
CW_fa7 fa7 VSS 2f    $ wire
CW_fa8 fa8 VSS 2f    $ wire
CW_fb1 fb1 VSS 2f    $ wire
CW_fb2 fb2 VSS 2f    $ wire
CW_fb3 fb3 VSS 2f    $ wire
CW_fb4 fb4 VSS 2f    $ wire
.ends siecar_buf
