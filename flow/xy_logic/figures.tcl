# ============================================================================
# figures.tcl  Figures of the routed detector logic at one corner
# ============================================================================
# One Liberty a session, as in flow/figures.tcl. FIGURES_CORNER picks the
# figures: slow (setup), fast (hold) or typ (the rest, with power).

set results results/sky130hd/xy_logic/base

read_liberty $::env(FIGURES_LIB)
read_db      $results/6_final.odb
read_sdc     $::env(FIGURES_SDC)
set_propagated_clock [all_clocks]
read_spef    $results/6_final.spef

# ----------------------------------------------------------------------------
# Constraint checks
# ----------------------------------------------------------------------------
# A slack means nothing with an unclocked register or an unconstrained path.
if {![check_setup -verbose]} { error "check_setup is not clean" }

# check_setup passes a register input whose only paths were cut between
# clock groups, so every register input, clock gate enable and output port
# must also end a timed path. Inputs held at a constant have no path.
set timed [dict create]
foreach path_end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
  dict set timed [get_full_name [[$path_end path] pin]] 1
}
set gates [get_cells -quiet -filter "ref_name=~*dlclkp*"]
set enables {}
foreach pin [get_pins -quiet -of_objects $gates -filter "direction==input"] {
  if {[get_property $pin lib_pin_name] ne "CLK"} { lappend enables $pin }
}
set untimed {}
foreach pin [concat [all_registers -data_pins] $enables] {
  if {[sta::pin_sim_logic_value $pin] in {0 1}} { continue }
  if {![dict exists $timed [get_full_name $pin]]} { lappend untimed [get_full_name $pin] }
}
foreach port [all_outputs] {
  if {![dict exists $timed [get_full_name $port]]} { lappend untimed [get_full_name $port] }
}
if {[llength $untimed]} { error "untimed endpoints: $untimed" }

# ----------------------------------------------------------------------------
# Clock gates
# ----------------------------------------------------------------------------
# Each gate must be the library's integrated cell, on its own clock, and
# drive exactly the registers of its block. A latch, or a gate missing or
# in excess, means that synthesis lost SKY130_CLOCK_GATE or the library
# cell.
set gate_table {
  readout.sample_gate.gate  sclk  {readout.frame_meta\[*}
  gate_x.gate               clk   {calibration_x.*}
  gate_y.gate               clk   {calibration_y.*}
}

# Once calibration is done, done holds the gates of both searches shut.
set idle_gates {gate_x.gate gate_y.gate}

if {[llength [all_registers -level_sensitive -cells]]} { error "the netlist holds latches" }
if {[llength $gates] != [llength $gate_table] / 3} {
  error "[llength $gates] clock gates instead of [expr {[llength $gate_table] / 3}]"
}

proc clock_sinks {net} {
  set sinks {}
  foreach pin [get_pins -quiet -of_objects $net -filter "direction==input"] {
    set inst [get_cells -of_objects $pin]
    set cell [get_lib_cells -of_objects $inst]
    if {[get_property $cell is_buffer] || [get_property $cell is_inverter]} {
      lappend sinks {*}[clock_sinks [get_nets -of_objects [get_pins -of_objects $inst -filter "direction==output"]]]
    } else {
      lappend sinks [get_full_name $inst]
    }
  }
  return $sinks
}

foreach {gate clock pattern} $gate_table {
  set cell [get_cells -quiet $gate]
  if {![llength $cell] || ![string match *dlclkp* [get_property $cell ref_name]]} {
    error "no library clock gate $gate"
  }
  if {[get_full_name [get_property [get_pins $gate/CLK] clocks]] ne $clock} {
    error "$gate is not clocked by $clock"
  }
  set block {}
  foreach register [all_registers -cells] {
    set name [get_full_name $register]
    if {[string match $pattern $name]} { lappend block $name }
  }
  set gated [lsort [clock_sinks [get_nets -of_objects [get_pins $gate/GCLK]]]]
  if {![llength $block] || $gated ne [lsort $block]} {
    error "$gate drives [llength $gated] cells, not the [llength $block] registers of $pattern"
  }
}

# One read per 1 ms, in which load stays high for three sclk periods, with
# both searches done
proc set_read_activity {sclk_period_ns} {
  global idle_gates
  set reads_per_ns 1.0e-6
  set_power_activity -input_ports load \
    -activity [expr {2 * $reads_per_ns * $sclk_period_ns}] \
    -duty     [expr {3 * $reads_per_ns * $sclk_period_ns}]
  foreach gate $idle_gates {
    set_power_activity -pins [get_pins $gate/GATE] -activity 0 -duty 0
  }
}

proc total_power_nw {} {
  lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
  return [expr {$total * 1e9}]
}

switch $::env(FIGURES_CORNER) {
  slow {
    # --------------------------------------------------------------------------
    # Setup slack, worst over both clocks and every exception
    # --------------------------------------------------------------------------
    report_checks -path_delay max -group_path_count 1 -format end
    puts [format "setup_slack_ns = %.4f" [worst_slack -max]]

    # --------------------------------------------------------------------------
    # Slew and load limits
    # --------------------------------------------------------------------------
    # The sclk root drives 47 pins without a tree, and a clock gate left out
    # of clock tree synthesis would drive its whole block.
    report_check_types -max_slew -max_capacitance -violators
    set drive_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count]}]
    if {$drive_violations} { error "$drive_violations slew or load violations" }
  }
  fast {
    # --------------------------------------------------------------------------
    # Hold slack, worst over both clocks
    # --------------------------------------------------------------------------
    report_checks -path_delay min -group_path_count 1 -format end
    puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
  }
  typ {
    # --------------------------------------------------------------------------
    # Leakage
    # --------------------------------------------------------------------------
    report_power
    set leakage_w [lindex [sta::design_power [sta::cmd_scene]] 2]
    puts [format "leakage_nw = %.4f" [expr {$leakage_w * 1e9}]]

    # --------------------------------------------------------------------------
    # Supply power
    # --------------------------------------------------------------------------
    # report_power's total on the routed wires: internal, switching and
    # leakage power, as the supply sees them. No activity file is read, so
    # OpenSTA's default data activity stands: 0.1 transitions per period of
    # the fastest clock on every input port (duty 0.5), carried through
    # gates and registers. That is 1e5 transitions/s with sclk at the SDC's
    # 1 MHz (the free-running figure) and 1.29e4/s at the read rate.
    #
    # Two exceptions describe a calibrated detector that is being read.
    # load is given its rate of one read per 1 ms: it sets the enable of the
    # frame_meta gate, which OpenSTA would otherwise open on three edges of
    # four. The enables of both calibration gates are held low, because
    # OpenSTA finds no transition of done and takes it as never set, which
    # would leave both searches clocked.
    set_read_activity [get_property [get_clocks sclk] period]
    puts [format "logic_power_free_nw = %.4f" [total_power_nw]]

    # For the read figure sclk is defined again at its average rate: one read
    # of a chain of three detectors (126 bits and 3 load edges) in every 1 ms
    # window. OpenSTA fixes its default input activity at the first power
    # report, and converts a pin's activity to a rate with the fastest clock
    # when it is set, so both are restated for the new sclk.
    set sclk_read_period [expr {1.0e6 / 129}]
    create_clock -name sclk -period $sclk_read_period [get_ports sclk]
    set_propagated_clock [get_clocks sclk]
    set_power_activity -input -activity 0.1 -duty 0.5
    set_read_activity $sclk_read_period
    report_power
    report_power -instances [get_cells *] -digits 4 > $results/6_final_power_cells.rpt
    puts [format "logic_power_nw = %.4f" [total_power_nw]]

    # --------------------------------------------------------------------------
    # Cells with a signal pin
    # --------------------------------------------------------------------------
    # Logic, buffers, clock tree, tie and antenna diodes. Fill and tap cells
    # have supply pins only and are left out.
    set block [ord::get_db_block]
    set dbu   [$block getDbUnitsPerMicron]
    set cells 0
    set area  0.0
    foreach inst [$block getInsts] {
      set master [$inst getMaster]
      set signal 0
      foreach mterm [$master getMTerms] {
        if {[$mterm getSigType] ni {POWER GROUND}} { set signal 1 }
      }
      if {$signal} {
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu)}]
      }
    }
    puts "cells = $cells"
    puts [format "area_um2 = %.2f" $area]

    # --------------------------------------------------------------------------
    # Rule and antenna checks on the final layout
    # --------------------------------------------------------------------------
    drt::check_drc -output_file $results/6_final_check_drc.rpt
    set category [$block findMarkerCategory DRC]
    if {$category eq "NULL"} { error "check_drc left no marker category" }
    puts "final_route_drc = [$category getMarkerCount]"
    puts "antenna_nets = [check_antennas -report_file $results/6_final_antenna.rpt]"
  }
  default { error "FIGURES_CORNER is slow, fast or typ" }
}
