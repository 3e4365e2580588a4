current_design coqslope_ctrl

# CLOCK
set period 100.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set switch_drives [get_ports {cf_short sig_sum rd_sum busy}]
set host_outputs  [get_ports {drdy ovr dout[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# COMPARATOR DECISION
# dec is launched by the comparator on the falling edge and sampled on the next
# rising edge. The StrongARM and its NAND latch get 30% of the period, leaving
# 20% for the count logic.
set_input_delay -clock clk -clock_fall -max [expr 0.30 * $period] [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports dec]

# SWITCH DRIVES
# The kit buffers and steering switches must have moved within a quarter period
# of the edge, so the integration window is a whole count of cycles.
set_output_delay -clock clk -max [expr 0.75 * $period] $switch_drives
set_output_delay -clock clk -min 0.0 $switch_drives

# cmp_en gates the comparator clock while clk is high. It must reach the gate
# 10% of the period ahead of the falling edge, and never before the rising edge.
set_output_delay -clock clk -max [expr 0.60 * $period] [get_ports cmp_en]
set_output_delay -clock clk -min 0.0 [get_ports cmp_en]

# HOST OUTPUTS
# The host samples dout, ovr and drdy on the next rising edge of the same clock
# and gets half the period for its wiring and setup.
set_output_delay -clock clk -max [expr 0.50 * $period] $host_outputs
set_output_delay -clock clk -min 0.0 $host_outputs

# ASYNCHRONOUS CONTROLS
# rst_n and pd preset the synchronizers at once and release through two flops,
# so the first stage may go metastable by design. The input delay only gives
# the ports a clock for check_setup. The single-cycle check is replaced by a
# bound of a fifth of the period, which keeps the preset wires short, and hold
# is not checked because the host does not time these pins to the clock.
set async_controls [get_ports {rst_n pd}]

set_input_delay -clock clk 0.0 $async_controls
set_max_delay [expr 0.20 * $period] -ignore_clock_latency -from $async_controls
set_false_path -hold -from $async_controls
