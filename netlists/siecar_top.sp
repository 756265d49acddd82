.include siecar_modulator.sp

.subckt siecar_top VDD VSS EN DRIVE1 DRIVE0 VREF IBIAS D7 D6 D5 D4 D3 D2 D1 D0 DATA CAR TANK
XCORE VDD VSS EN VREF IBIAS D7 D6 D5 D4 D3 D2 D1 D0 VRING VBN RO RO_B siecar_core
XRESTORE VDD VSS EN VRING VBN RO RO_B CAR siecar_restorer
XMOD VDD VSS CAR DATA MOD siecar_modulator
XDRIVE VDD VSS EN DRIVE1 DRIVE0 VBN MOD TANK siecar_driver
XTANK VDD TANK siecar_tank
XDEN VSS EN sky130_fd_pr__diode_pw2nd_05v5 area=0.2025 perim=1.8 ; antenna diode beside the core's EN pin (um2 and um, as the kit's subcircuit takes them), for EN's gates that the long metal3 reaches
.ends siecar_top
