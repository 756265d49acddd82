* Search logic's carrier domain as the flow routes it: CAR's clock tree and
* the 15 flip-flops that it clocks, with the search finished (gate closed,
* count held), so every flip-flop keeps its state and only the tree and the
* clock pins switch. Cells and wire capacitance are read from the routed
* netlist and its SPEF (make flow).

.subckt siecar_search_car CAR VDD VSS
CW_CAR CAR VSS 7.1f ; wire
XROOT CAR VSS VSS VDD VDD ROOT sky130_fd_sc_hd__clkbuf_16
CW_ROOT ROOT VSS 2.6f ; wire

* LEAF 0: seven flip-flops and the tree's dummy load
XLEAF0 ROOT VSS VSS VDD VDD LEAF0 sky130_fd_sc_hd__clkbuf_16
CW_LEAF0 LEAF0 VSS 9.1f ; wire
XLOAD LEAF0 VSS VSS VDD VDD LOAD sky130_fd_sc_hd__clkbuf_1
XF0 LEAF0 VSS VDD VSS VSS VDD VDD Q0 sky130_fd_sc_hd__dfrtp_1
XF1 LEAF0 VSS VDD VSS VSS VDD VDD Q1 sky130_fd_sc_hd__dfrtp_1
XF2 LEAF0 VSS VDD VSS VSS VDD VDD Q2 sky130_fd_sc_hd__dfrtp_1
XF3 LEAF0 VSS VDD VSS VSS VDD VDD Q3 sky130_fd_sc_hd__dfrtp_1
XF4 LEAF0 VSS VDD VSS VSS VDD VDD Q4 sky130_fd_sc_hd__dfrtp_1
XF5 LEAF0 VSS VDD VSS VSS VDD VDD Q5 sky130_fd_sc_hd__dfrtp_1
XF6 LEAF0 VSS VDD VSS VSS VDD VDD Q6 sky130_fd_sc_hd__dfrtp_1

* LEAF 1: eight flip-flops
XLEAF1 ROOT VSS VSS VDD VDD LEAF1 sky130_fd_sc_hd__clkbuf_16
CW_LEAF1 LEAF1 VSS 10.6f ; wire
XF7 LEAF1 VSS VDD VSS VSS VDD VDD Q7 sky130_fd_sc_hd__dfrtp_1
XF8 LEAF1 VSS VDD VSS VSS VDD VDD Q8 sky130_fd_sc_hd__dfrtp_1
XF9 LEAF1 VSS VDD VSS VSS VDD VDD Q9 sky130_fd_sc_hd__dfrtp_1
XF10 LEAF1 VSS VDD VSS VSS VDD VDD Q10 sky130_fd_sc_hd__dfrtp_1
XF11 LEAF1 VSS VDD VSS VSS VDD VDD Q11 sky130_fd_sc_hd__dfrtp_1
XF12 LEAF1 VSS VDD VSS VSS VDD VDD Q12 sky130_fd_sc_hd__dfrtp_1
XF13 LEAF1 VSS VDD VSS VSS VDD VDD Q13 sky130_fd_sc_hd__dfrtp_1
XF14 LEAF1 VSS VDD VSS VSS VDD VDD Q14 sky130_fd_sc_hd__dfrtp_1
.ends siecar_search_car
