* Core and restorer with the restorer's real loads: the XOR's carrier input
* and the search counter's clock pin.

.subckt loaded_core VDD VSS EN VREF IBIAS D7 D6 D5 D4 D3 D2 D1 D0 CAR
XCORE VDD VSS EN VREF IBIAS D7 D6 D5 D4 D3 D2 D1 D0 VRING VBN RO RO_B siecar_core
XRESTORE VDD VSS EN VRING VBN RO RO_B CAR siecar_restorer
XMOD CAR VSS VSS VSS VDD VDD MOD sky130_fd_sc_hd__xor2_1
XCOUNT CAR VSS VDD VSS VSS VDD VDD COUNT sky130_fd_sc_hd__dfrtp_1
CW_VRING VRING VSS 10f ; wire
CW_VBN VBN VSS 10f ; wire
CW_RO RO VSS 3f ; wire
CW_RO_B RO_B VSS 3f ; wire
CW_CAR CAR VSS 8f ; wire
CW_MOD MOD VSS 5f ; wire
CW_COUNT COUNT VSS 2f ; wire
.ends loaded_core
