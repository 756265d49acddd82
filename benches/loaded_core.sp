* Core and restorer with the restorer's real loads: the XOR's carrier input
* and the search logic's carrier input (search_car.sp). The wire loads are
* the drawn macro's wiring between the blocks: its extracted capacitance on
* each net less the blocks' own. RO and RO_B get 1 fF more than their 10 fF
* for the coupling between their two tracks, which brings this core within
* 0.2% of the extracted macro at codes 0 and 255 at tt and ss_cold (the
* tuning deck against the macro's top deck).
.include search_car.sp

.subckt loaded_core VDD VSS EN VREF IBIAS D7 D6 D5 D4 D3 D2 D1 D0 CAR
XCORE VDD VSS EN VREF IBIAS D7 D6 D5 D4 D3 D2 D1 D0 VRING VBN RO RO_B siecar_core
XRESTORE VDD VSS EN VRING VBN RO RO_B CAR siecar_restorer
XMOD CAR VSS VSS VSS VDD VDD MOD sky130_fd_sc_hd__xor2_1
XSEARCH CAR VDD VSS siecar_search_car
CW_VRING VRING VSS 18f ; wire
CW_VBN VBN VSS 47f ; wire
CW_RO RO VSS 11f ; wire
CW_RO_B RO_B VSS 11f ; wire
CW_CAR CAR VSS 9f ; wire
CW_MOD MOD VSS 29f ; wire
.ends loaded_core
