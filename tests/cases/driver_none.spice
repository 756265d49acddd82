* a driver without output fingers
.subckt siecar_driver VDD VSS VBN MOD TANK
X5 vd vg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
