.subckt siecar_tank VDD TANK

* ARRAY
* The first terminal of cap_mim_m3_1 is the capm top plate and the second the
* metal3 bottom plate, so TANK is on top and the bottom plate, with its larger
* substrate capacitance, sits on VDD.
* 24 units of 1.255 pF give 30.13 pF. With about 1 pF of pad and 0.06 pF of
* driver drain, the tank totals 31.19 pF and resonates at 28.5 MHz with 1 uH.
XC1 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC2 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC3 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC4 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC5 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC6 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC7 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC8 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC9 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC10 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC11 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC12 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC13 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC14 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC15 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC16 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC17 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC18 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC19 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC20 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC21 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC22 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC23 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
XC24 TANK VDD sky130_fd_pr__cap_mim_m3_1 w=24.9 l=24.9 ; 1.255 pF unit
.ends siecar_tank
