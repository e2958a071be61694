# CLOCKS
# The divided clock at its fastest is band 15 at ff over ratio 16 (81.5 MHz), rounded down
# to a 12.2 ns period. The register port runs from a 50 MHz bus clock.
set div_period 12.2
set ref_period 25.0
set reg_period 20.0

create_clock -name div -period $div_period [get_ports div]
create_clock -name ref -period $ref_period [get_ports ref]
create_clock -name reg_clk -period $reg_period [get_ports reg_clk]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
source /opt/signoff/sdc.tcl

set div_outputs [get_ports {mod[*] band[*] pump_en preset[*] hold_en sel}]
set outside [at_mean_arrival div]
set_output_delay {*}$outside -max [expr {0.2 * $div_period}] $div_outputs
set_output_delay {*}$outside -min 0.0 $div_outputs

set reg_inputs [get_ports {reg_write reg_addr[*] reg_wdata[*]}]
set reg_outputs [get_ports {reg_rdata[*]}]
set outside [at_mean_arrival reg_clk]
set_input_delay {*}$outside -max [expr {0.3 * $reg_period}] $reg_inputs
set_input_delay {*}$outside -min 0.0 $reg_inputs
set_output_delay {*}$outside -max [expr {0.3 * $reg_period}] $reg_outputs
set_output_delay {*}$outside -min 0.0 $reg_outputs

# ASYNCHRONOUS INPUTS
# wide comes from the PFD's flops and meets a two-flop synchroniser. The reset is asserted
# at any time, its release is retimed on div and reg_clk, and vco_en follows it through a
# buffer. These paths are bounded by one divided period, clock latency aside, with no hold
# check. The logic does not read ref_miss.
set async_inputs [get_ports {wide rst_n}]
set_input_delay 0.0 -clock div $async_inputs
set_output_delay 0.0 -clock div [get_ports vco_en]
set_max_delay -ignore_clock_latency $div_period -from $async_inputs
set_false_path -hold -from $async_inputs

# CROSSINGS
# The reference's Gray count and its live comparison are read on the divided clock. The
# register port and the divided clock exchange toggles through two-flop synchronisers and
# words held still until the toggle has crossed. Each crossing is bounded by one period
# of the clock that reads it, clock latency aside, and has no hold check.
set_max_delay -ignore_clock_latency $div_period -from [get_clocks {ref reg_clk}] -to [get_clocks div]
set_max_delay -ignore_clock_latency $reg_period -from [get_clocks div] -to [get_clocks reg_clk]
set_false_path -hold -from [get_clocks {ref reg_clk}] -to [get_clocks div]
set_false_path -hold -from [get_clocks div] -to [get_clocks reg_clk]
