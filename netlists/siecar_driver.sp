.subckt siecar_driver VDD VSS VBN MOD TANK

* BIAS
XMB pg VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; exact copy of the VBN diode, 10 uA
XPB pg pg VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for matching, four 2 um fingers
XPM vd pg VDD VDD sky130_fd_pr__pfet_01v8 W=44 L=2 nf=22 ad=12.76 as=12.76 pd=88.58 ps=88.58 ; 5.5 times XPB, 55 uA into the replica, which holds the supply current under 0.9 mA at tt, drawn in two halves either side of XPB

* REPLICA
* The four fingers are interdigitated with the driver's fingers. Each is its
* own instance so that each takes its own mismatch draw.
XREP1 vd vg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one driver finger, 15 uA
XREP2 vd vg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one driver finger, 15 uA
XREP3 vd vg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one driver finger, 15 uA
XREP4 vd vg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one driver finger, 15 uA

* GATE LEVEL
* The follower closes the replica's loop and supplies the driver's gate charge
* from VDD, so vg no longer sags while the driver switches. XRZ and XCZ set the
* loop's dominant pole and a zero, and XCG only covers the first nanosecond of
* each edge.
XFOL VDD vdg vg VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; native, so vd stays near vg and inside XPM's headroom at ss
XSNK vg VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 4.5 uA, keeps XFOL on between edges
XCG vg VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, larger slows the recovery after each edge
XRZ vd vz VSS sky130_fd_pr__res_high_po w=0.35 l=5 ; about 5 kohm
XRG vd vdg VSS sky130_fd_pr__res_high_po w=0.35 l=2 ; short gate link that carries no current, where the loop-gain bench opens the loop
XCZ vz VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF

* GATE DRIVE
* The XOR output overshoots VDD by up to 50 mV on its edges. The RC below
* keeps that spike off the 1.8 V gates, which would otherwise see more than
* VDD at the fast corners. The first inverter is sourced from vg so that xa
* never exceeds it, and its low-threshold devices balance the two edges of
* the slow modin, which keeps the drain near 50% duty.
XRIN MOD modin VSS sky130_fd_pr__res_high_po w=0.35 l=40 ; about 40 kohm, drawn as eight 5 um units in series
XCIN modin VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; 50 fF, 2 ns with XRIN
XNA xa modin VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; turns the driver on by 5.5 ns after the carrier edge at ss_cold
XPA xa modin vg vg sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; minimum length of the lvt device, matches the turn-off to XNA
XNB gate xa VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; turns the driver off in about 1 ns, drawn as two single-finger devices
XPG gate xa vg vg sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; wide because vg leaves it little overdrive, drawn as two single-finger devices

* OUTPUT
* XDRV is drawn as five groups of 18, 17, 18, 17 and 18 fingers with a replica
* finger between each pair. It stays one instance here because the whole-circuit
* benches probe its drain current by name.
XDRV TANK gate VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=88 L=0.5 nf=88 ad=25.52 as=25.52 pd=176.58 ps=176.58 ; 22 times the replica, sized for 6 mA in the coil at ss_hot
XDUML VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dummy finger, left end of the row
XDUMR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dummy finger, right end of the row

.ends siecar_driver
