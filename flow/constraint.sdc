# pa_cal constraints
#
# 50 MHz on clk. POR_N and CMP are asynchronous: each enters a 2-flop
# synchroniser (POR_N at the reset pins, CMP at the data pin), so they get
# no hold check, and a max delay of a tenth of the period in place of the
# setup check: a change reaches the first stage within 2 ns of the pin, as
# the RTL's edge count assumes.

# Create the 50 MHz clock
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net delay by 5 %, early and late
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Drive the inputs from a 4x buffer and load the outputs with a level
# shifter's input and its wire
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Bound the asynchronous inputs' paths to their synchronisers' first
# stage; a synchroniser needs no hold check. The zero input delay only
# gives each port its clock: the max delay replaces the setup check.
set async_inputs [get_ports {por_n cmp}]
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 2.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# Require CODE, DONE and CAL_ERR within 16 ns of the edge: the DAC and the
# level shifters then have the rest of the period and the 2 settling cycles
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
