# ==============================================================================
# constraint.sdc  mahix_seq clock, ports and derates
# ==============================================================================

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

# 8.32 MHz; registers on both edges, so the falling edge sits at half period
set period 120.192
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold  0.1 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set inputs [list [get_ports rst_n] [get_ports osr] [get_ports cmp]]

# CMP settles within 30 ns of the strobe's rising edge and is read on the
# falling edge after it.
set_input_delay -clock clk -max 30 $inputs
set_input_delay -clock clk -min 2  $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs

set_output_delay -clock clk -max 20 [all_outputs]
set_output_delay -clock clk -min 0  [all_outputs]
set_load 0.02 [all_outputs]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
