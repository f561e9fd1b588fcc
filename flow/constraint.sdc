set period 868.06
set port_share 0.2

create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set inputs [all_inputs -no_clocks]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 $outputs

# port budgets
# Every register takes the falling edge of clk, so the ports count from that edge at the mean arrival of the tree.
# rst_n is among the inputs, so its release is held to recovery and removal like any other clocked input.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -clock_fall -max [expr {$port_share * $period}] $inputs
set_input_delay {*}$outside -clock_fall -min 0 $inputs
set_output_delay {*}$outside -clock_fall -max [expr {$port_share * $period}] $outputs
set_output_delay {*}$outside -clock_fall -min 0 $outputs

set_timing_derate -early 0.95
set_timing_derate -late 1.05
