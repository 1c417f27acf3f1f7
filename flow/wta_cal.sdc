# ============================================================================
# wta_cal.sdc  Timing constraints of the calibration logic
# ============================================================================
# Units are those of the sky130hd Liberty: ns and pF. The flow reads this
# file at every step, and flow/run.sh reads it again to time the routed
# block one corner at a time.

set period 100000.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
# 10 kHz from the channel's clock source. The uncertainty is the design's
# margin, not jitter, which is nothing against 100 us.
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold  0.10 [get_clocks clk]

# 5% on-chip variation, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Drivers and loads
# ----------------------------------------------------------------------------
set async_inputs [get_ports {win[*] rst_n}]
set dac_outputs  [get_ports {code[*] done}]

# Clock and reset come from standard cells of the channel's digital edge.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n}]

# Each win bit is the output inverter of a current comparator (ccomp). Its
# pull-up is starved to nA and the real edge takes microseconds, slower than
# any Liberty table: the weakest inverter of the library stands in for it.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {win[*]}]

# code[3:0] drives the gates of the DAC's switch drivers in cal_dac (two
# 0.42/1 um devices, about 7 fF) and done one similar gate; 10 fF with the
# wire to the analog edge.
set_load 0.010 $dac_outputs

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# win[15:0] and rst_n have no timing relation to clk: the RTL samples win
# through a two-register synchroniser and releases the reset through a
# two-register reset synchroniser (asserted at once, released on clk).
# The input delay of 0 only gives the paths a start. The bound keeps every
# path from these pins to its first register (data, and the reset
# synchroniser's recovery) within 10 ns, so that one clock edge samples the
# 16 winner bits as one set, save in a 10 ns window; a hold check against
# an asynchronous edge means nothing.
set_input_delay 0.0 -clock clk $async_inputs
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# ----------------------------------------------------------------------------
# Outputs to the analog DAC
# ----------------------------------------------------------------------------
# No register captures code or done: they set the DAC's switches, and the
# ring then has five cycles (TRIAL_CYCLES) to settle before the next trial
# is read. The budget gives the switch drivers half a period; the hold
# check at 0 keeps an output from changing ahead of the clock edge.
set_output_delay -max [expr {0.5 * $period}] -clock clk $dac_outputs
set_output_delay -min 0.0 -clock clk $dac_outputs
