source /opt/signoff/sdc.tcl

set period 10.0

# clocks
create_clock -name CLK -period $period [get_ports CLK]
create_clock -name CLKS -period $period [get_ports CLKS]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# port budgets from the mean clock arrival
set host [at_mean_arrival CLK]
set strobe [at_mean_arrival CLKS]

# the comparator decides on the CLKS rise and the sweep samples DOUT on the fall
set_input_delay {*}$strobe -max 1.5 [get_ports DOUT]
set_input_delay {*}$strobe -min 0.0 [get_ports DOUT]

# the delay line blanks its output after each CLKS fall while a new code settles, and its steps bench
# and the sync bench move PH 1.4 ns after the fall. make PH due then, as the only falling-edge flop
# with reset takes 0.7 to 0.9 ns to its output at the slow corner.
set_output_delay {*}$strobe -clock_fall -max [expr {$period - 1.4}] [get_ports PH*]
set_output_delay {*}$strobe -clock_fall -min 0.0 [get_ports PH*]

set_output_delay {*}$host -max 3.0 [get_ports {LOCK RXD}]
set_output_delay {*}$host -min 0.0 [get_ports {LOCK RXD}]
set_input_delay {*}$host 0.0 [get_ports RSTN]

# reset
# RSTN is asserted and released asynchronously, and each domain synchronises its release.
# bound its wires to the synchronisers rather than cut them, and drop their hold check.
set_max_delay -ignore_clock_latency -from [get_ports RSTN] [expr {$period / 2}]
set_false_path -hold -from [get_ports RSTN]

# crossings
# CLK and CLKS have no known phase. each read of the decision buffer lies half a period from its
# write, so bound every crossing to half a period of data path; clock groups would drop the bound.
set_max_delay -ignore_clock_latency -from [get_clocks CLKS] -to [get_clocks CLK] [expr {$period / 2}]
set_false_path -hold -from [get_clocks CLKS] -to [get_clocks CLK]
