# FASTEST CONTROL CLOCK, 50 MHz
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATE, 5% EARLY AND LATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# ASYNCHRONOUS INPUTS
# Max delay is set as if the host's clock launched band, pd and rst_n with 20% of the period spent
# outside, to keep their wires (and pd's path to drv_en) short. Their hold path is false, because the
# first synchroniser flop may go metastable by design, and the flops that pd and rst_n clear or preset
# keep that value for the first clock after release (pd_sync holds the state one more edge).
set async_inputs [get_ports {band pd rst_n}]
set_input_delay -clock clk -max [expr {0.2 * $period}] $async_inputs
set_input_delay -clock clk -min 0.0 $async_inputs
set_false_path -hold -from $async_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $async_inputs

# OUTPUTS
# The driver enable and the bank driver have no clock, so 20% of the period is left for the wires to
# them, and hold is checked against the clock edge itself.
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {drv_en bank}]
set_output_delay -clock clk -min 0.0 [get_ports {drv_en bank}]
set_load 0.01 [get_ports {drv_en bank}]
