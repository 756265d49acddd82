* output fingers of either orientation and of two groups, a replica finger,
* a dummy and a device of another cell that must not count
.subckt siecar_tank VDD TANK
X9 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
.subckt siecar_driver VDD VSS EN DRIVE1 DRIVE0 VBN MOD TANK
X0 VSS gate_a TANK VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.145
+ ps=1.29 w=1 l=0.5
X2 TANK gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X5 vd vg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X7 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
