* Search logic's carrier input as the flow routes it: CAR reaches only the
* clock pin of the counter's clock gate, through the wire that the SPEF gives
* (make flow). The gate's enable is low once the search has finished, so the
* gated clock and the counter behind it stay still and the gate's own clock
* input is the logic's only switching load. While the search runs, CAR sees
* the same pin.

.subckt siecar_search_car CAR VDD VSS
CW_CAR CAR VSS 5.2f ; wire
XGATE CAR VSS VSS VSS VDD VDD GCLK sky130_fd_sc_hd__dlclkp_1
.ends siecar_search_car
