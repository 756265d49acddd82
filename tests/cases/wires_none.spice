* extraction that wrote no wire resistor
X0 a b VSUBS sky130_fd_pr__res_high_po_1p41 l=433
