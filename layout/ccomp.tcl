# ============================================================================
# ccomp.tcl  Flow current comparator at the core's pitch
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ccomp.tcl

# ---------------------------------------------------------------------------
# Device sizes (um), as in the comparator's schematic
# ---------------------------------------------------------------------------
#                device             W     L
set sizes {
    mdiode   pfet_01v8_lvt      4     2
    mcopy    pfet_01v8_lvt      4     2
    mhyst    pfet_01v8_lvt      0.42  8
    mhead    pfet_01v8_lvt      0.42  4
    mswitch  pfet_01v8          1     1
    mp1      pfet_01v8          1     1
    mp2      pfet_01v8          1     1
    mth      nfet_01v8          1     4
    mfoot    nfet_01v8          1     4
    mn1      nfet_01v8          1     1
    mn2      nfet_01v8          1     1
}

set output build/layout/ccomp.gds
set pitch  12.4

source [file join [file dirname [info script]] draw.tcl]
devices $sizes

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# Two nfet rows at the bottom and three pfet rows in one n-well above them.
# The diode and its copy share the top row in the same orientation, and the
# hysteresis and head copies fill the two rows under them. The generators
# draw n-well 0.265 um and p-select 0.21 um outside the guard ring, and the
# rings are set in by those amounts from the 0.7 um side keep-out.
set keep     0.7
set x_p      [expr {$keep + 0.265}]
set x_n      [expr {$keep + 0.21}]
set space    0.5
# At 0.5 um Magic reports an NWELL mismatch between parent and child when it
# writes the GDS, so the well stands 0.6 um above the nfet rings.
set n_gap    0.6

set n_bottom 0.3
set n_top    [expr {$n_bottom + [row_height mfoot mn1] + $space}]
set p_bottom [expr {$n_top + [row_height mth mn2] + $n_gap}]
set p_middle [expr {$p_bottom + [row_height mhead mp2] + $space}]
set p_top    [expr {$p_middle + [devh mhyst] + $space}]
set column   [expr {$p_top + [devh mswitch] + $space}]
set height   [expr {$column + [devh mp1] + 0.265}]

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
load ccomp -force
box 0 0 0 0

place mhead   $x_p $p_bottom
place mp2     [after mhead] $p_bottom

# output nfets under mp2, so that win drops straight down
place mfoot   $x_n $n_bottom
place mn1     $x0(mp2) $n_bottom
place mth     $x_n $n_top
place mn2     $x0(mp2) $n_top

place mhyst   $x_p $p_middle
place mdiode  $x_p $p_top
place mcopy   [after mdiode] $p_top
# the two small pfets stacked beside the pair, mswitch nearer mhyst's drain
place mswitch [after mcopy] $p_top
place mp1     [after mcopy] $column

rect nwell $keep [expr {$p_bottom - 0.265}] [expr {$pitch - $keep}] $height

# guard rings joined into one vss and one vdd net
strap_across mfoot mn1 $n_bottom
strap_across mth mn2 $n_top
strap_up $x_n [top_edge mfoot] $n_top
strap_across mhead mp2 $p_bottom
strap_across mdiode mcopy $p_top
strap_across mcopy mswitch $p_top
strap_up $x_p [top_edge mhead] $p_middle
strap_up $x_p [top_edge mhyst] $p_top
strap_up $x0(mp1) [top_edge mswitch] $column

# ---------------------------------------------------------------------------
# Rails
# ---------------------------------------------------------------------------
set y_vss $n_bottom
set y_vth [expr {([top_edge mfoot] + $n_top) / 2.0}]
set y_vdd $p_top

# rects, because a wire runs half its width past its end points
foreach {y w} [list $y_vss 0.6 $y_vth 0.4 $y_vdd 0.6] {
    rect metal3 0 [expr {$y - $w / 2.0}] $pitch [expr {$y + $w / 2.0}]
}

# vss: sources on their rings, the bottom ring to the rail
foreach name {mth mfoot mn2} { tie_left $name }
foreach x {2.5 8.0} {
    mcon $x $y_vss
    via1 $x $y_vss h
    via2 $x $y_vss 0.6
}

# vdd: sources on their rings, the pair's lower ring to the rail, clear of
# the iin jumper and the cmp riser
foreach name {mdiode mcopy mhyst mhead mp1} { tie_left $name }
foreach x {1.6 4.0 6.4} {
    mcon $x $y_vdd
    via1 $x $y_vdd h
    via2 $x $y_vdd 0.6
}

# vth: the two L = 4 sinks face each other across the rail
set x_vth [gate_x mth]
wire metal1 0.4 $x_vth [gate_top mfoot] $x_vth [gate_bottom mth]
via1 $x_vth $y_vth h
via2 $x_vth $y_vth

# ---------------------------------------------------------------------------
# Flow mirror
# ---------------------------------------------------------------------------
# iin: diode drain to the pair's upper gate strips, one jumper down through
# the hysteresis and head gates
set y_gate [gate_top mdiode]
wire metal1 0.23 [gate_end mdiode] $y_gate [gate_start mcopy] $y_gate
rect metal1 [expr {[sd_right mdiode] - 0.115}] [expr {[sd_top mdiode] - 0.3}] \
    [expr {[sd_right mdiode] + 0.115}] [expr {$y_gate + 0.115}]
set x_iin [gate_x mdiode]
wire metal1 0.4 $x_iin [gate_bottom mdiode] $x_iin [gate_top mhyst]
wire metal1 0.4 $x_iin [gate_bottom mhyst] $x_iin [gate_top mhead]

# The ring core's out pin lands at x = 5.775, over mcopy's upper gate strip,
# so the flow line drops straight onto it.
set x_flow 5.775
via1 $x_flow $y_gate h
via2 $x_flow $y_gate
via3 $x_flow $y_gate
wire metal4 0.4 $x_flow $y_gate $x_flow [expr {$height - 0.2}]

# ---------------------------------------------------------------------------
# Threshold and hysteresis
# ---------------------------------------------------------------------------
# cmp: mcopy's drain across to mswitch and mp1's gate on metal 1, down to
# mth's drain and mn1's gate on metal 2
set x_cmp [sd_right mcopy]
set y_cmp [sd_mid mswitch]
wire metal1 0.23 $x_cmp $y_cmp [sd_left mswitch] $y_cmp
wire metal1 0.23 $x_cmp [gate_bottom mp1] [gate_start mp1] [gate_bottom mp1]
via1 $x_cmp $y_cmp
via1 [sd_right mth] [sd_mid mth]
wire metal2 0.32 $x_cmp $y_cmp $x_cmp [gate_top mn1] [gate_x mn1] [gate_top mn1]
wire metal2 0.32 [sd_right mth] [sd_mid mth] $x_cmp [sd_mid mth]
via1 [gate_x mn1] [gate_top mn1] h

# hyst: mhyst's drain up to mswitch's right strip
via1 [sd_right mhyst] [sd_mid mhyst]
via1 [sd_right mswitch] [sd_mid mswitch]
wire metal2 0.3 [sd_right mhyst] [sd_mid mhyst] [sd_right mhyst] [sd_mid mswitch] \
    [sd_right mswitch] [sd_mid mswitch]

# ---------------------------------------------------------------------------
# Inverters
# ---------------------------------------------------------------------------
# foot and head: each stage's device beside its feed
wire metal1 0.23 [sd_right mfoot] [sd_mid mfoot] [sd_left mn1] [sd_mid mfoot]
wire metal1 0.23 [sd_right mhead] [sd_mid mhead] [sd_left mp2] [sd_mid mhead]

# n1: one riser at the right side, clear of the hyst pad
set x_n1 11.15
via1 [sd_right mp1] [sd_mid mp1]
wire metal2 0.3 [sd_right mp1] [sd_mid mp1] $x_n1 [sd_mid mp1]
via1 [gate_x mswitch] [gate_top mswitch] h
wire metal2 0.3 [gate_x mswitch] [gate_top mswitch] $x_n1 [gate_top mswitch]
wire metal1 0.23 [gate_end mp2] [gate_top mp2] $x_n1 [gate_top mp2]
wire metal1 0.23 [gate_end mn2] [gate_top mn2] $x_n1 [gate_top mn2]
wire metal1 0.23 [sd_right mn1] [sd_mid mn1] $x_n1 [sd_mid mn1]
foreach y [list [gate_top mp2] [gate_top mn2] [sd_mid mn1]] { via1 $x_n1 $y h }
wire metal2 0.2 $x_n1 [sd_mid mp1] $x_n1 [sd_mid mn1]

# win: the two output drains joined on metal 2, then metal 4 to the bottom edge
set x_win [sd_right mn2]
via1 [sd_right mp2] [sd_mid mp2]
via1 $x_win [sd_mid mn2]
wire metal2 0.3 $x_win [sd_mid mp2] $x_win [sd_mid mn2]
via2 $x_win [sd_mid mn2] 0.5
via3 $x_win [sd_mid mn2]
wire metal4 0.4 $x_win [sd_mid mn2] $x_win 0.2

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
pin iin metal4 $x_flow [expr {$height - 0.2}]
pin win metal4 $x_win 0.2
foreach {name y} [list vdd $y_vdd vss $y_vss vth $y_vth] {
    pin $name metal3 0.3 $y
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
puts "ccomp: [grid $pitch] x [grid $height] um, win at x = [grid $x_win]"
write_gds $output
quit -noprompt
