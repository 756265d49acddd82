* Cell netlist for the runner's tests: a divider of two equal resistors.
.subckt half in out 0
r1 in out 1k
r2 out 0 1k
.ends half
