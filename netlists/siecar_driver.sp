.subckt siecar_driver VDD VSS VBN MOD TANK

* BIAS
XMB pg VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; exact copy of the VBN diode, 10 uA
XPB pg pg VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=1 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; two 2 um fingers
XPM vg pg VDD VDD sky130_fd_pr__pfet_01v8 W=12 L=1 nf=6 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; six fingers, 30 uA into the replica
XREP vg vg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one finger of the driver
XCD1 vg VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 4 pF in all supplies the gate charge
XCD2 vg VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; same unit
XCD3 vg VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; same unit
XCD4 vg VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; same unit

* GATE DRIVE
* The XOR output overshoots VDD by up to 50 mV on its edges. The RC below
* keeps that spike off the 1.8 V gates, which would otherwise see more than
* VDD at the fast corners.
XRIN MOD modin VSS sky130_fd_pr__res_high_po w=0.35 l=40 ; about 40 kohm
XCIN modin VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, 2 ns with XRIN
XNA xa modin VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; small, drives only XNB and XPG
XPA xa modin vg vg sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sourced from vg so xa never exceeds it
XNB gate xa VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; turns the driver off in about 1 ns
XPG gate xa vg vg sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; wide because vg leaves it little overdrive

* OUTPUT
XDRV TANK gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=50 L=0.5 nf=50 ad=14.5 as=14.5 pd=100.58 ps=100.58 ; 50 replica fingers, at least 1.15 mA while switching at ss

* WIRES
CW_pg pg VSS 3f ; wire
CW_vg vg VSS 5f ; wire
CW_modin modin VSS 2f ; wire
CW_xa xa VSS 2f ; wire
CW_gate gate VSS 5f ; wire
.ends siecar_driver
