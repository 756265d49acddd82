.include siecar_modulator.sp

.subckt siecar_top VDD VSS EN DRIVE1 DRIVE0 VREF IBIAS D7 D6 D5 D4 D3 D2 D1 D0 DATA CAR TANK
XCORE VDD VSS EN VREF IBIAS D7 D6 D5 D4 D3 D2 D1 D0 VRING VBN RO RO_B siecar_core
XRESTORE VDD VSS EN VRING VBN RO RO_B CAR siecar_restorer
XMOD VDD VSS CAR DATA MOD siecar_modulator
XDRIVE VDD VSS EN DRIVE1 DRIVE0 VBN MOD TANK siecar_driver
XTANK VDD TANK siecar_tank

CW_VRING VRING VSS 10f ; wire
CW_VBN VBN VSS 10f ; wire
CW_RO RO VSS 3f ; wire
CW_RO_B RO_B VSS 3f ; wire
CW_CAR CAR VSS 8f ; wire
CW_MOD MOD VSS 5f ; wire
CW_TANK TANK VSS 20f ; wire to the pad
.ends siecar_top
