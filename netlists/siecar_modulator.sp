.subckt siecar_modulator VDD VSS CAR DATA MOD
XMOD CAR DATA VSS VSS VDD VDD MOD sky130_fd_sc_hd__xor2_1 ; kit XOR, DATA = 1 turns the carrier over
.ends siecar_modulator
