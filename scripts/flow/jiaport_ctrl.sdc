# jiaport_ctrl constraints

# Pin timing at the macro's pins, ns
set period      10.0
set t_setup     2.0
set t_hold      0.3

# Clock to ctrl's outputs, ns
# START's budget leaves the read access its 5 ns at the slow corner.
set t_output    1.8
set t_din       2.3

# Clocks
create_clock -name clka -period $period [get_ports clka]
create_clock -name clkb -period $period [get_ports clkb]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The two ports' clocks are unrelated, so no path between them is timed.
set_clock_groups -asynchronous -group [get_clocks clka] -group [get_clocks clkb]

# Drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.025 [all_outputs]
set_load 0.060 [get_ports {rsta_n rstb_n}]

# Port budgets
# DIN_Q is used only once WDEN rises, which the timing block derives from START, and its
# registers sit behind the clock gate: it gets START's budget plus the gate's delay.
foreach port {a b} {
  set inputs [get_ports [list en$port we$port addr$port din$port]]
  set_input_delay -clock clk$port -max [expr {$period - $t_setup}] $inputs
  set_input_delay -clock clk$port -min $t_hold $inputs

  set outputs [get_ports [list start$port we${port}_q addr${port}_q rst${port}_n]]
  set_output_delay -clock clk$port -max [expr {$period - $t_output}] $outputs
  set_output_delay -clock clk$port -min 0.0 $outputs

  set data [get_ports din${port}_q]
  set_output_delay -clock clk$port -max [expr {$period - $t_din}] $data
  set_output_delay -clock clk$port -min 0.0 $data
}

# RST_N is asynchronous and only clears the two-flop synchronisers, whose release is timed
# from each port's clock.
set_false_path -from [get_ports rst_n]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
