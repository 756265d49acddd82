* the flat macro: output fingers of two groups in either orientation, a
* replica finger, a dummy, and a finger of the driver cell that must not count
.subckt siecar_driver VDD VSS EN DRIVE1 DRIVE0 VBN MOD TANK
X1 TANK gate_a VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
.subckt siecar_top VDD VSS EN DRIVE1 DRIVE0 VREF IBIAS D7 D6 D5 D4 D3 D2 D1 D0 DATA CAR TANK
X9 TANK xdrive_gate_bd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X22 VSS xdrive_gate_c TANK VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.145 pd=1.29 as=0.145 ps=1.29 w=1 l=0.5
X30 xdrive_vd xdrive_vg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X31 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.ends
