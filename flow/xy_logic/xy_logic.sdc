# ============================================================================
# xy_logic.sdc  Timing constraints of the detector's logic
# ============================================================================
# Units are those of the sky130hd Liberty: ns and pF.

set clk_period  100000.0
set sclk_period 1000.0

# ----------------------------------------------------------------------------
# Clocks
# ----------------------------------------------------------------------------
# clk is the 10 kHz calibration clock of flow/wta_cal.sdc, with its margins.
# sclk comes from the host at up to 1 MHz and runs only during a read.
create_clock -name clk  -period $clk_period  [get_ports clk]
create_clock -name sclk -period $sclk_period [get_ports sclk]
set_clock_uncertainty -setup 0.25 [get_clocks {clk sclk}]
set_clock_uncertainty -hold  0.10 [get_clocks {clk sclk}]

# The two sources have no phase relation. Every path between the domains
# runs from clk into a synchroniser of the read-out and is bounded below.
# OpenSTA drops the paths between asynchronous groups before it applies a
# max_delay, which would leave the crossings untimed: -allow_paths keeps
# them for the bounds.
set_clock_groups -asynchronous -allow_paths \
                 -group [get_clocks clk] -group [get_clocks sclk]

# 5% on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set async_inputs [get_ports {win_x[*] win_y[*] rst_n load}]
set dac_outputs  [get_ports {code_x[*] code_y[*] done}]

# Clocks, reset and the host's lines come from standard cells, and sdi from
# the previous detector's output buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk sclk rst_n load sdi}]

# Each win bit is the output inverter of a ccomp, whose starved pull-up takes
# microseconds: the weakest inverter of the library stands in for it.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {win_x[*] win_y[*]}]

# code and done as in flow/wta_cal.sdc. sdo drives about 0.5 mm of wire to
# the next detector, which lies at least one 400 um subaperture away.
set_load 0.010 $dac_outputs
set_load 0.100 [get_ports sdo]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# win_x, win_y, rst_n and load have no timing relation to either clock.
# win_x, win_y and rst_n reach registers of both domains, load only the
# read-out's synchroniser. The input delay of 0 on clk only gives the paths
# a start, into either domain. The bound keeps every path from these pins
# to its first register (data, and the recovery of the reset) within
# 10 ns, so that one edge samples a winner vector as one set, save in a
# 10 ns window. A hold check against an asynchronous edge means nothing.
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------------
# Crossings from clk to sclk
# ----------------------------------------------------------------------------
# code_x, code_y, done_x and done_y enter the read-out's two-register
# synchronisers. They are bounded as the asynchronous inputs are, from the
# launching register to the first stage, and take no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks sclk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks sclk]

# ----------------------------------------------------------------------------
# Outputs to the analog DAC
# ----------------------------------------------------------------------------
# As in flow/wta_cal.sdc: no register captures code or done, and the DAC's
# switch drivers get half a period of clk.
set_output_delay -max [expr {0.5 * $clk_period}] -clock clk $dac_outputs
set_output_delay -min 0.0 -clock clk $dac_outputs

# ----------------------------------------------------------------------------
# Serial chain
# ----------------------------------------------------------------------------
# sdo is launched on the falling edge of sclk and the next detector captures
# it on the rising one, half a period later. That half period is split
# evenly between the two detectors: the output delay is the next detector's
# share (its input path and the skew of sclk between the two), and sdi
# arrives up to a quarter period after the previous detector's falling edge.
set_output_delay -max [expr {0.25 * $sclk_period}] -clock sclk [get_ports sdo]
set_output_delay -min 0.0 -clock sclk [get_ports sdo]
set_input_delay  -max [expr {0.25 * $sclk_period}] -clock sclk -clock_fall [get_ports sdi]
set_input_delay  -min 0.0 -clock sclk -clock_fall [get_ports sdi]
