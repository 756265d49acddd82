.include siecar_dac.sp
.include siecar_buf.sp
.include siecar_ring.sp

.subckt siecar_core VDD VSS EN VREF IBIAS D7 D6 D5 D4 D3 D2 D1 D0 VRING VBN RO RO_B
XDAC VDD VSS EN VREF D7 D6 D5 D4 D3 D2 D1 D0 VDAC siecar_dac
XBUF VDD VSS EN IBIAS VREF VDAC VRING VBN siecar_buf
XRING VRING VSS RO RO_B siecar_ring
.ends siecar_core
