.subckt siecar_driver VDD VSS EN DRIVE1 DRIVE0 VBN MOD TANK

* BIAS
XMB pg VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; exact copy of the VBN diode, 10 uA
XPB pg pg VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=2 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for matching, four 2 um fingers in two halves either side of XPM
XPM vd pg VDD VDD sky130_fd_pr__pfet_01v8 W=22 L=2 nf=11 ad=6.38 as=6.38 pd=44.58 ps=44.58 ; 2.75 times XPB, 27.5 uA into the two-finger replica, low so that DRIVE 00 draws under 40% of DRIVE 11's supply

* REPLICA
* The two fingers sit either side of group c. Each is its own instance so
* that each takes its own mismatch draw.
XREP1 vd vg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; one output finger, 13.75 uA
XREP2 vd vg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GATE LEVEL
* The follower closes the replica's loop and supplies the output gates' charge
* from VDD, so vg holds while the driver switches. XRZ and XCZ set the loop's
* dominant pole and a zero, and XCG only covers the first nanosecond of each
* edge. XFSW opens the follower's drain in standby, because the native device
* conducts with its gate and source both at VSS.
XFSW fd enb VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.35 nf=4 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; L = 0.35 because at L = 0.15 an open switch of this size leaks 0.26 uA at ff_hot
XFOL fd vdg vg VSS sky130_fd_pr__nfet_03v3_nvt W=10 L=0.5 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; native, so vd stays near vg and inside XPM's headroom at ss
XSNK vg VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 4.5 uA, keeps XFOL on between edges
XCG vg VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF, larger slows the recovery after each edge
XRZ vd vz VSS sky130_fd_pr__res_high_po w=0.35 l=5 ; about 5 kohm
XRG vd vdg VSS sky130_fd_pr__res_high_po w=0.35 l=2 ; short gate link that carries no current, where the loop-gain bench opens the loop
XCZ vz VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; 1 pF

* STANDBY
XPGU pg EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVDD vd enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XVGD vg enb VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XXAD xa enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DECODE
* Group a runs whenever EN is high, group c with DRIVE0 and the two groups bd
* with DRIVE1, so the settings 00 to 11 run one to four groups.
XENN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XENP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNE dis_c EN nc VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCND nc DRIVE0 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCNH nc enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds the stack node in standby with DRIVE0 low
XCPE dis_c EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCPD dis_c DRIVE0 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNE dis_bd EN nbd VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBND nbd DRIVE1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBNH nbd enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; holds the stack node in standby with DRIVE1 low
XBPE dis_bd EN VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBPD dis_bd DRIVE1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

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

* GROUP DRIVERS
* Each group's inverter takes its supply from vg through a header. A disabled
* group has its header open and its supply and gates held at VSS, so xa can
* keep toggling every group's inverter without drawing from vg.
XHA vga enb vg vg sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 ; twice XPGA's width, in series with it
XHAD vga enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGAD gate_a enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNBA gate_a xa VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1 um for every 22 fingers
XPGA gate_a xa vga vg sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; wide because vg leaves it little overdrive
XHC vgc dis_c vg vg sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XHCD vgc dis_c VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGCD gate_c dis_c VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNBC gate_c xa VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPGC gate_c xa vgc vg sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XHBD vgbd dis_bd vg vg sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XHBDD vgbd dis_bd VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XGBDD gate_bd dis_bd VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNBBD gate_bd xa VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16 ; drawn as two single-finger devices, as are XPGBD and XHBD
XPGBD gate_bd xa vgbd vg sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=2 ad=1.45 as=1.45 pd=11.16 ps=11.16

* OUTPUT
* Single fingers as drawn, 11 | 22 | 22 | 22 | 11 with a replica finger
* either side of c: a at both ends, bd either side of c at the centre.
* L = 0.6 rather than the 0.5 minimum: after each phase flip the pulses meet
* the tank's running swing with the drain high, and with 1010 data the longer
* channel draws 28 uA less at tt for 2% less coil current at ss_hot (schematic
* run of the XOR, driver, tank and coil).
XDA1 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA2 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA3 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA4 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA5 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA6 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA7 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA8 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA9 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA10 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA11 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB1 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB2 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB3 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB4 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB5 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB6 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB7 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB8 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB9 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB10 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB11 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB12 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB13 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB14 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB15 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB16 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB17 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB18 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB19 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB20 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB21 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDB22 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC1 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC2 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC3 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC4 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC5 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC6 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC7 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC8 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC9 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC10 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC11 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC12 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC13 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC14 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC15 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC16 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC17 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC18 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC19 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC20 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC21 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDC22 TANK gate_c VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD1 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD2 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD3 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD4 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD5 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD6 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD7 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD8 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD9 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD10 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD11 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD12 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD13 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD14 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD15 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD16 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD17 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD18 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD19 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD20 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD21 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDD22 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA12 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA13 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA14 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA15 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA16 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA17 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA18 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA19 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA20 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA21 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDA22 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XDUML VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dummy finger, left end of the row
XDUMR VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.6 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dummy finger, right end of the row

.ends siecar_driver
