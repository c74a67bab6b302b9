# Revlo logic at the macro's 50 MHz

set clk_period 20.0
create_clock -name CLK -period $clk_period -waveform [list 0 [expr {$clk_period / 2}]] [get_ports CLK]

# The flow and the slack sessions read this file again once the tree is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# pins
set host_pins   [get_ports {A[*] D[*] WE RE TM}]
set read_pins   [get_ports {Q[*]}]
set array_pins  [get_ports {AI[*] DI[*] RD WR}]
set tester_pins [get_ports {DONE FAIL FA[*]}]

# Every pin is driven and loaded through a kit buffer (buf_2, about 2.4 fF in) and its wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Budgets count from the mean clock arrival at the registers.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival CLK]

# Host pins change after the rising edge and settle while CLK is low.
# max T/2 + 3 ns: settled 3 ns after CLK falls (the benches move them 1 ns after the fall)
set_input_delay {*}$outside -max [expr {$clk_period / 2 + 3.0}] $host_pins
# min 0.5 ns: a host may move them that soon after CLK rises, once the latches have closed
set_input_delay {*}$outside -min 0.5 $host_pins

# Q from the level shifters, compared at the next rising edge
# max 8 ns: the specification's read access limit
set_input_delay {*}$outside -max 8.0 $read_pins
# min 1 ns: Q holds until a read, and no read reaches Q sooner (CLK buffer, timer, sense, shifter)
set_input_delay {*}$outside -min 1.0 $read_pins

# To the decoder and write drivers
# max 2 ns: stable that long before CLK rises, for the decoder's 1 to 2 ns of decode
set_output_delay {*}$outside -max 2.0 $array_pins
# min 0 ns: the wordlines are gated by CLK, so nothing needs holding past the rising edge
set_output_delay {*}$outside -min 0.0 $array_pins

# To the tester
# max 4 ns: the tester strobes at the next rising edge and needs 4 ns for its pins and setup
set_output_delay {*}$outside -max 4.0 $tester_pins
# min 0 ns: the tester holds nothing past its strobe
set_output_delay {*}$outside -min 0.0 $tester_pins
