current_design tolvex_sequencer

create_clock -name tclk -period 20 [get_ports tclk]
set_clock_uncertainty -setup 0.2 [get_clocks tclk]
set_clock_uncertainty -hold 0.05 [get_clocks tclk]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# sign-off's 5 % derate, here so that the flow's repair and reports see it
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival tclk]

# the tester drives ten and trst_n 1 to 6 ns after its tclk edge (driver skew and cable), and trst_n is
# timed for recovery and removal
set inputs [get_ports {trst_n ten}]
set_input_delay {*}$outside -max 6.0 $inputs
set_input_delay {*}$outside -min 1.0 $inputs

# tsel is due 6 ns before the next edge, to give the test mux and the pad current time to settle before the strobe
set_output_delay {*}$outside -max 6.0 [get_ports {tsel[*]}]
set_output_delay {*}$outside -min 0.0 [get_ports {tsel[*]}]
