* wire resistors of a made-up two-net layout, with known answers
X0 m7.t0 a_1# VSUBS sky130_fd_pr__res_high_po_1p41 l=433
X1 m7.t1 a_2# VSUBS sky130_fd_pr__res_high_po_1p41 l=432.34
R0 m7.t0 m7.n0 10
R1 m7.n0 m7.t1 20
R2 m7.n0 m7.t2 5
R3 VREF VREF.n0 4
R4 VREF.n0 VREF.t0 6
R5 VREF.n0 VREF.t1 20
R6 VREF.n0 VREF.t1 20
C0 m7 VSUBS 2f
R7 XDAC.n0 XDAC.n0.n1 3
R8 XDAC.n0.n1 XDAC.n0.t0 4
R9 XDAC.n0.n1 XDAC.n0.t1 5
