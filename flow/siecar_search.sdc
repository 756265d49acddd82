# CLOCKS
create_clock -name clk_ref -period 1000 [get_ports CLK_REF]
create_clock -name car -period 10 [get_ports CAR]   ;# code 255 reaches 71.9 MHz at ff_hot (tuning deck on the macro's wiring)

# Every crossing between the two domains passes a two-flop synchroniser (the
# gate into car, its acknowledge into clk_ref), and the count bus is read
# only two reference cycles after it stopped. The enable of car's clock gate
# comes from a reference flop unsynchronised, and changes only while every
# car flop holds its state.
set_clock_groups -name domains -asynchronous -group [get_clocks clk_ref] -group [get_clocks car]

# The flow reads this file again once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# START and EN each enter through a two-flop synchroniser.
set reference_inputs [get_ports {START EN TARGET[*]}]
set_input_delay -clock clk_ref -max 200 $reference_inputs
set_input_delay -clock clk_ref -min 1 $reference_inputs
set_output_delay -clock clk_ref -max 200 [get_ports {D7 D6 D5 D4 D3 D2 D1 D0 DONE MISS}]
set_output_delay -clock clk_ref -min 0 [get_ports {D7 D6 D5 D4 D3 D2 D1 D0 DONE MISS}]

# RST_N is released without a synchroniser, which is safe because every
# register's next state equals its reset value until start has crossed its
# two flops. The reset net keeps a bound instead of a clocked check.
set_max_delay 20 -ignore_clock_latency -from [get_ports RST_N]
set_false_path -hold -from [get_ports RST_N]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
