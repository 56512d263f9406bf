# Sequencer at 20 MHz

current_design sequencer

set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# LINE and CODE settle at least 20 ns ahead of the edge that samples them
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_input_delay -clock clk -max 30.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# RST_N is asynchronous and not timed. Until the first LINE every register loads its own reset
# value, so a release of RST_N close to either clock edge cannot upset the state.
set_false_path -from [get_ports rst_n]

# Each output drives one level shifter, which takes up to 10 ns, and every switch must be set
# before the next rising edge. S1 leaves on the falling edge, so it gets half a period.
# The level shifter's input, with the capacitor that slows its edge, is about 185 fF.
set_load 0.2 [all_outputs]
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# 5 % derate on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
