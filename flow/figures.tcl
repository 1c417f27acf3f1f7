# ============================================================================
# figures.tcl  Figures of the routed calibration logic at one corner
# ============================================================================
# One Liberty a session, as sign-off times one corner at a time. FIGURES_CORNER
# picks the figures: slow (setup), fast (hold) or typ (the rest).

set results results/sky130hd/wta_cal/base

read_liberty $::env(FIGURES_LIB)
read_db      $results/6_final.odb
read_sdc     $::env(FIGURES_SDC)
set_propagated_clock [all_clocks]

# The flow's OpenRCX extraction of the routed wires
read_spef    $results/6_final.spef

# A slack means nothing with an unclocked register or an unconstrained path.
if {![check_setup -verbose]} { error "check_setup is not clean" }

# ----------------------------------------------------------------------------
# Slack, worst over all paths of the SDC (with its 5% derates)
# ----------------------------------------------------------------------------
switch $::env(FIGURES_CORNER) {
  slow {
    report_checks -path_delay max -group_path_count 1 -format end
    puts [format "setup_slack_ns = %.4f" [worst_slack -max]]
  }
  fast {
    report_checks -path_delay min -group_path_count 1 -format end
    puts [format "hold_slack_ns = %.4f" [worst_slack -min]]
  }
  typ {
    # --------------------------------------------------------------------------
    # Leakage: OpenSTA's total for the design (report_power's Leakage column)
    # --------------------------------------------------------------------------
    report_power
    set leakage_w [lindex [sta::design_power [sta::cmd_scene]] 2]
    puts [format "leakage_nw = %.4f" [expr {$leakage_w * 1e9}]]

    # --------------------------------------------------------------------------
    # Cells with a signal pin: logic, buffers, clock tree, tie and antenna
    # diodes. Fill and tap cells have supply pins only and are left out.
    # --------------------------------------------------------------------------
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
    # The router's rule check and the antenna check, again on the final layout
    # --------------------------------------------------------------------------
    drt::check_drc -output_file $results/6_final_check_drc.rpt
    set category [$block findMarkerCategory DRC]
    if {$category eq "NULL"} { error "check_drc left no marker category" }
    puts "final_route_drc = [$category getMarkerCount]"
    puts "antenna_nets = [check_antennas -report_file $results/6_final_antenna.rpt]"
  }
  default { error "FIGURES_CORNER is slow, fast or typ" }
}
