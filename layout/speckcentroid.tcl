# ============================================================================
# speckcentroid.tcl  Channel top from the four drawn blocks
# ============================================================================
# Run from the project root after the blocks' scripts:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/speckcentroid.tcl

source [file join [file dirname [info script]] draw.tcl]

set output build/layout/speckcentroid.gds
set lef    build/layout/speckcentroid.lef
set cells  16
set pitch  12.4

foreach block {ring_core ccomp cal_dac bias_gen} {
    gds read build/layout/$block.gds
}
set unit [cif scale out]

# ---------------------------------------------------------------------------
# Blocks as drawn
# ---------------------------------------------------------------------------
# The box must be reset after each load, because it keeps the coordinates
# of the cell loaded before, and findlabel then leaves it where it was.
proc bbox {cell} {
    load $cell
    box 0 0 0 0
    select top cell
    return [lmap value [box values] {expr {$value * $::unit}}]
}

proc label_at {cell name} {
    load $cell
    select clear
    box 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    if {$x1 == 0 && $y1 == 0 && $x2 == 0 && $y2 == 0} {
        error "no label $name in $cell"
    }
    return [list [expr {($x1 + $x2) / 2.0 * $::unit}] [expr {($y1 + $y2) / 2.0 * $::unit}]]
}

foreach block {ring_core ccomp cal_dac bias_gen} {
    set extent($block) [bbox $block]
}

set core_buses {vss vres vsink vcas sum vdark vdd}
foreach name $core_buses {
    set core_pin($name) [label_at ring_core $name]
}
foreach name {pd0 out0} {
    set core_pin($name) [label_at ring_core $name]
}
foreach name {c8 v8} {
    set core_pin($name) [label_at ring_core $name]
}
foreach name {vdd vss vth iin win} {
    set comp_pin($name) [label_at ccomp $name]
}
foreach name {code0 code1 code2 code3 vdac vdark sum vres vdd vss srep} {
    set dac_pin($name) [label_at cal_dac $name]
}
foreach name {ibias pdark vcas vdark vsink vth vdac vdd vss} {
    set bias_pin($name) [label_at bias_gen $name]
}

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# The comparators sit under ring cells 0 to 15, so each flow line drops
# straight down. The bias generator and the DAC stand at the left end, their
# pins facing a channel of vertical metal 4 tracks, one a net.
# The 2 um gap keeps the comparators' n-well clear of the core's nfet guard
# rings. Tracks stand 1.2 um apart, a 0.6 um supply track and its via pads
# with more than the metal 4 spacing between them.
lassign $extent(ccomp) - comp_bottom - comp_top
set gap        2.0
set core_y     [expr {$comp_top + $gap}]
set track_step 1.2

# Tracks from the blocks' side to the core's side. The order keeps every
# metal 3 stub clear of the other tracks' vias at its height.
set tracks {code0 code1 code2 code3 ibias pdark sum vcas vdac vdark vdd vres vss vth vsink}

# bias generator at the bottom, the DAC above it, right edges aligned
lassign $extent(bias_gen) bx1 by1 bx2 by2
lassign $extent(cal_dac)  dx1 dy1 dx2 dy2
set blocks_right [expr {max($bx2 - $bx1, $dx2 - $dx1)}]
set bias_origin  [list [expr {$blocks_right - $bx2}] [expr {-$by1}]]
set dac_origin   [list [expr {$blocks_right - $dx2}] [expr {$by2 - $by1 + 2.0 - $dy1}]]

set index 0
foreach net $tracks {
    set track_x($net) [expr {$blocks_right + 1.5 + $index * $track_step}]
    incr index
}

lassign $extent(ring_core) core_x1
set core_x [expr {$track_x([lindex $tracks end]) + 1.5 - $core_x1}]
set comp_origin_x [expr {$core_x + $pitch}]

# ---------------------------------------------------------------------------
# Instances
# ---------------------------------------------------------------------------
load speckcentroid -force
box 0 0 0 0

proc instance {cell name x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
}

instance ring_core xcore $core_x $core_y
for {set k 0} {$k < $cells} {incr k} {
    instance ccomp xcomp$k [expr {$comp_origin_x + $k * $pitch}] 0
}
instance bias_gen xbias {*}$bias_origin
instance cal_dac xdac {*}$dac_origin

proc moved {point origin} {
    return [list [expr {[lindex $point 0] + [lindex $origin 0]}] \
                [expr {[lindex $point 1] + [lindex $origin 1]}]]
}

# ---------------------------------------------------------------------------
# Ends of each net
# ---------------------------------------------------------------------------
# Pins that face the tracks from the left (the blocks' pins) and from the
# right (the core's buses and the comparators' rails)
foreach net $tracks {
    set left($net)  {}
    set right($net) {}
}
foreach {net point} [array get bias_pin] {
    lappend left($net) [moved $point $bias_origin]
}
foreach {net point} [array get dac_pin] {
    if {$net eq "srep"} continue
    lappend left($net) [moved $point $dac_origin]
}
foreach net $core_buses {
    lappend right($net) [moved $core_pin($net) [list $core_x $core_y]]
}
foreach net {vth vdd vss} {
    lappend right($net) [moved $comp_pin($net) [list $comp_origin_x 0]]
}

proc wire_width {net} {
    return [expr {$net in {vdd vss} ? 0.6 : 0.4}]
}

# A stub on metal 3 passes every track between its pin and its own track.
# Stop on a via of another net at its height, rather than draw a short.
proc check_stub {net y from to} {
    foreach other $::tracks {
        if {$other eq $net} continue
        set x $::track_x($other)
        if {$x <= min($from, $to) || $x >= max($from, $to)} continue
        foreach point [concat $::left($other) $::right($other)] {
            if {abs([lindex $point 1] - $y) < 1.0} {
                error "stub of $net at y = $y crosses the via of $other"
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Tracks and stubs
# ---------------------------------------------------------------------------
set ports_bottom {code0 code1 code2 code3 pdark ibias}
foreach net $tracks {
    set x     $track_x($net)
    set wide  [wire_width $net]
    set ys    {}
    foreach point [concat $left($net) $right($net)] {
        lassign $point px py
        check_stub $net $py $px $x
        wire metal3 $wide $px $py $x $py
        via3 $x $py
        lappend ys $py
    }
    if {$net in $ports_bottom} {
        lappend ys 0.2
    }
    set low  [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    wire metal4 $wide $x $low $x $high
    set track_low($net)  $low
    set track_high($net) $high
}

# ---------------------------------------------------------------------------
# Core to comparators and photodiode lines
# ---------------------------------------------------------------------------
set pd_dx  [expr {[lindex $core_pin(pd0) 0] - $pitch}]
set out_dx [expr {[lindex $core_pin(out0) 0] - $pitch}]
set comp_iin [lindex $comp_pin(iin) 0]
set comp_win [lindex $comp_pin(win) 0]
if {abs($out_dx - $comp_iin) > 0.001} {
    error "comparator input at $comp_iin, core output at $out_dx"
}
set pin_y [expr {$core_y + [lindex $core_pin(out0) 1]}]
for {set k 0} {$k < $cells} {incr k} {
    set x [expr {$comp_origin_x + $k * $pitch}]
    wire metal4 0.4 [expr {$x + $out_dx}] $pin_y [expr {$x + $out_dx}] [lindex $comp_pin(iin) 1]
    wire metal4 0.4 [expr {$x + $pd_dx}] $pin_y [expr {$x + $pd_dx}] 0.2
}

# ---------------------------------------------------------------------------
# Net names that benches probe
# ---------------------------------------------------------------------------
# Each on a square of the top cell over the block's own metal, because a
# flattened extraction keeps only the top cell's names once the layout and
# the schematic disagree.
foreach {name layer point} [list \
        xcore_c8  metal2 [moved $core_pin(c8) [list $core_x $core_y]] \
        xcore_v8  metal2 [moved $core_pin(v8) [list $core_x $core_y]] \
        xdac_srep metal2 [moved $dac_pin(srep) $dac_origin]] {
    lassign $point x y
    square $layer $x $y 0.3
    tag $name $layer $x $y
}
foreach net {vdark sum vres} {
    lassign [lindex $right($net) 0] x y
    tag $net metal3 [expr {$x - 0.5}] $y
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
for {set k 0} {$k < $cells} {incr k} {
    set x [expr {$comp_origin_x + $k * $pitch}]
    pin pd$k  metal4 [expr {$x + $pd_dx}] 0.2
    pin win$k metal4 [expr {$x + $comp_win}] [lindex $comp_pin(win) 1]
}
foreach net $ports_bottom {
    pin $net metal4 $track_x($net) 0.2
}
foreach net {vdd vss} {
    pin $net metal4 $track_x($net) $track_high($net)
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
select top cell
lassign [lmap value [box values] {expr {$value * $unit}}] x1 y1 x2 y2
puts "speckcentroid: [grid [expr {$x2 - $x1}]] um x [grid [expr {$y2 - $y1}]] um"
write_gds $output
lef write $lef -hide
quit -noprompt
