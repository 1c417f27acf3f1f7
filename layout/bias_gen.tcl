# ============================================================================
# bias_gen.tcl  Bias mirrors and dark-current reference
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias_gen.tcl

set output build/layout/bias_gen.gds

source [file join [file dirname [info script]] draw.tcl]

# ---------------------------------------------------------------------------
# Slices
# ---------------------------------------------------------------------------
# A slice is one 1/4 unit with its 4/1 cascode to the right. Each entry gives
# the unit, the cascode and the net on which the slice's drain leaves it.
#              unit     cascode  output
set nfet_slices {
    xmib0    xmit0    ibias
    xmib1    xmit1    ibias
    xmib2    xmit2    ibias
    xmib3    xmit3    ibias
    xmib4    xmit4    ibias
    xmob     xmot     pgate
    xmib5    xmit5    ibias
    xmib6    xmit6    ibias
    xmib7    xmit7    ibias
    xmib8    xmit8    ibias
    xmib9    xmit9    ibias
}

# Every output sits symmetric about the middle of the row, with the diode
# and vdac in the middle pair.
set pfet_slices {
    xmcb0    xmct0    vcas
    xmsb0    xmst0    vsink
    xmcb1    xmct1    vcas
    xmtb0    xmtt0    vth
    xmcb2    xmct2    vcas
    xmsb1    xmst1    vsink
    xmcb3    xmct3    vcas
    xmpb     xmpt     pgate
    xmdb0    xmdt0    vdac
    xmcb4    xmct4    vcas
    xmsb2    xmst2    vsink
    xmcb5    xmct5    vcas
    xmtb1    xmtt1    vth
    xmcb6    xmct6    vcas
    xmsb3    xmst3    vsink
    xmcb7    xmct7    vcas
}

# reference diodes, each the size of its consumers
set diodes {xmsink vsink xmth vth xmdac vdac xmcas vcas}

# ---------------------------------------------------------------------------
# Device sizes (um), as in the schematic
# ---------------------------------------------------------------------------
set sizes {}
foreach {unit cascode net} $nfet_slices {
    lappend sizes $unit nfet_01v8 1 4 $cascode nfet_01v8 4 1
}
foreach {unit cascode net} $pfet_slices {
    lappend sizes $unit pfet_01v8 1 4 $cascode pfet_01v8 4 1
}
foreach {name net} $diodes {
    lappend sizes $name nfet_01v8 1 4
}
#                   device       W    L
lappend sizes \
    xmndummy0       nfet_01v8    1    4 \
    xmndummy1       nfet_01v8    1    4 \
    xmpdummy0       pfet_01v8    1    4 \
    xmpdummy1       pfet_01v8    1    4 \
    xmdref          pfet_01v8    4    10 \
    xmdreft         pfet_01v8    8    0.5 \
    xmdcas          nfet_01v8    1    1
devices $sizes

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# The nfet row at the bottom and the pfet row in one n-well above it, both at
# one slice pitch and aligned, so that a slice's metal 2 risers fall on the
# same columns in both rows. The dark reference sits in the n-well's corner
# under the pfet row's right end, and xmdcas beside the last diode.
# Rings stand 0.85 um apart across the n-well's edge. Between the rows this
# also spreads the nine pins just over 1.5 um apart along the right edge.
set margin   0.485
set space    0.5
set well_gap 0.85
set y_n      0.3
set y_p      [expr {$y_n + [devh xmit0] + $well_gap}]
set pitch    [expr {[devw xmib0] + [devw xmit0] + 2 * $space}]
set x_first  [expr {$margin + [devw xmndummy0] + $space}]

proc slice_x {index} {
    return [expr {$::x_first + $index * $::pitch}]
}

# ---------------------------------------------------------------------------
# Tracks
# ---------------------------------------------------------------------------
# Metal 3 runs along the block at half the pin pitch. The nine pins take
# every other track from vss on the nfet rings to vdd on the pfet rings, and
# the internal nets take the tracks between them.
set y_vss  $y_n
set y_vdd  [expr {$y_p + [devh xmct0]}]
set step   [expr {($y_vdd - $y_vss) / 16.0}]
foreach {net k} {
    ibias 2   nmid 3   pdark 4   pgate 5   vdark 6   vdac 8   tmid 9
    vsink 10  cmid 11  vth 12    smid 13   vcas 14
} {
    set track($net) [grid [expr {$y_vss + $k * $step}]]
}

# ---------------------------------------------------------------------------
# Local drawing steps
# ---------------------------------------------------------------------------
# first metal strip up to metal 3
proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

# first metal strip at y1, metal 2 riser to a metal 3 track at y2
proc riser {x y1 y2} {
    via1 $x $y1
    wire metal2 0.3 $x $y1 $x $y2
    via2 $x $y2
}

# metal 3 from x to the block's right edge, which it must not pass
proc to_pin {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] $::x_right [expr {$y + 0.2}]
}

# guard ring to a supply track laid over it
proc ring_tap {x y} {
    mcon $x $y
    via1 $x $y h
    via2 $x $y 0.6
}

# right strip joined to the gate strip below the channel
proc drain_to_gate {name} {
    rect metal1 [gate_end $name] [expr {[gate_bottom $name] - 0.115}] \
        [expr {[sd_right $name] + 0.115}] [expr {[gate_bottom $name] + 0.115}]
    rect metal1 [expr {[sd_right $name] - 0.115}] [expr {[gate_bottom $name] - 0.115}] \
        [expr {[sd_right $name] + 0.115}] [expr {$::y0($name) + 1.1}]
}

# every terminal on the guard ring
proc dummy {name} {
    tie_left $name
    tie_right $name
    mcon [gate_x $name] $::y0($name)
    wire metal1 0.3 [gate_x $name] $::y0($name) [gate_x $name] [gate_bottom $name]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------
load bias_gen -force
box 0 0 0 0

place xmndummy0 $margin $y_n
place xmpdummy0 $margin $y_p

set index 0
foreach {unit cascode net} $nfet_slices {
    place $unit    [slice_x $index] $y_n
    place $cascode [after $unit] $y_n
    incr index
}
foreach {name net} $diodes {
    # diodes keep the slice pitch, so that every unit of the row has the same
    # neighbours
    place $name [slice_x $index] $y_n
    incr index
}
place xmdcas    [after xmcas] $y_n
place xmndummy1 [slice_x $index] $y_n

set index 0
foreach {unit cascode net} $pfet_slices {
    place $unit    [slice_x $index] $y_p
    place $cascode [after $unit] $y_p
    incr index
}
place xmpdummy1 [slice_x $index] $y_p

# The dark reference is the ring cell's md, mdt and mcas at the reference's
# own sizes. xmdreft stands beside xmdref, bottom-aligned, so that their
# lower gate strips meet, and the block keeps the height of the two rows.
place xmdref  [expr {[right_edge xmndummy1] + $well_gap}] $y_n
place xmdreft [after xmdref] $y_n

set x_right [expr {[right_edge xmdreft] + $margin}]

rect nwell 0 [expr {$y_p - 0.265}] [expr {[right_edge xmdreft] + 0.265}] [expr {$y_vdd + 0.265}]
rect nwell [expr {$x0(xmdref) - 0.265}] [expr {$y_n - 0.265}] \
    [expr {[right_edge xmdreft] + 0.265}] $y_p

# ---------------------------------------------------------------------------
# Guard rings and supplies
# ---------------------------------------------------------------------------
# The rings of each row are joined on local interconnect along their bottom
# edges and tapped from the supply track above them.
set nfet_row [list xmndummy0]
foreach {unit cascode net} $nfet_slices { lappend nfet_row $unit $cascode }
foreach {name net} $diodes { lappend nfet_row $name }
lappend nfet_row xmdcas xmndummy1

set pfet_row [list xmpdummy0]
foreach {unit cascode net} $pfet_slices { lappend pfet_row $unit $cascode }
lappend pfet_row xmpdummy1

foreach row [list $nfet_row $pfet_row] {
    foreach left [lrange $row 0 end-1] right [lrange $row 1 end] {
        strap_across $left $right $y0($left)
    }
}
strap_across xmdref xmdreft $y_n
# the dark reference's rings up to the pfet row's
strap_up [expr {($x0(xmpdummy1) + [right_edge xmpdummy1]) / 2.0}] [top_edge xmdref] $y_p

rect metal3 0 [expr {$y_vss - 0.3}] $x_right [expr {$y_vss + 0.3}]
rect metal3 0 [expr {$y_vdd - 0.3}] $x_right [expr {$y_vdd + 0.3}]

foreach name $nfet_row {
    if {![string match xmit* $name] && $name ne "xmot"} {
        ring_tap [gate_x $name] $y_vss
    }
}
foreach {unit cascode net} $pfet_slices {
    ring_tap [gate_x $cascode] $y_vdd
}

foreach name {xmndummy0 xmndummy1 xmpdummy0 xmpdummy1} { dummy $name }
foreach {unit cascode net} $nfet_slices { tie_left $unit }
foreach {unit cascode net} $pfet_slices { tie_left $unit }
foreach {name net} $diodes { tie_left $name }
tie_left xmdref

# ---------------------------------------------------------------------------
# Slices: gates, mid nodes and outputs
# ---------------------------------------------------------------------------
# One first-metal gate line runs under each row of slices. The unit's drain
# meets its cascode's source on first metal at the unit's strip centre.
foreach slices [list $nfet_slices $pfet_slices] {
    set first [lindex $slices 0]
    set last  [lindex $slices end-1]
    wire metal1 0.23 [gate_start $first] [gate_bottom $first] [gate_end $last] [gate_bottom $first]
    foreach {unit cascode net} $slices {
        wire metal1 0.23 [sd_right $unit] [sd_mid $unit] [sd_left $cascode] [sd_mid $unit]
    }
}

# nfet row: ibias cascodes diode-connected on the gate line, mids on nmid
foreach {unit cascode net} $nfet_slices {
    if {$net eq "ibias"} {
        drain_to_gate $cascode
        stack [sd_left $cascode] $track(nmid)
    }
}

# xmot's drain to the pfet gate line through the pgate track, rising in the
# middle of xmpb, where neither row has a riser
stack [sd_right xmot] $track(pgate)
set x_pgate [gate_x xmpb]
wire metal3 0.4 [sd_right xmot] $track(pgate) $x_pgate $track(pgate)
via2 $x_pgate $track(pgate)
wire metal2 0.3 $x_pgate $track(pgate) $x_pgate [gate_bottom xmpb]
via1 $x_pgate [gate_bottom xmpb] h
tag pgate metal3 $x_pgate $track(pgate)

# nmid track over the ibias slices
wire metal3 0.4 [sd_left xmit0] $track(nmid) [sd_left xmit9] $track(nmid)

# ibias: the gate line up to its pin track at the row's last cascode
set x_ibias [gate_x xmit9]
via1 $x_ibias [gate_bottom xmit9] h
wire metal2 0.3 $x_ibias [gate_bottom xmit9] $x_ibias $track(ibias)
via2 $x_ibias $track(ibias)

# pfet row: mids and outputs on their tracks
set mid_of(vcas)  cmid
set mid_of(vsink) smid
set mid_of(vth)   tmid
foreach {unit cascode net} $pfet_slices {
    switch $net {
        pgate { drain_to_gate $cascode }
        vdac  { riser [sd_right $cascode] [sd_mid $unit] $track(vdac) }
        default {
            stack [sd_right $cascode] $track($net)
            # tmid's track lies below the strip, so its tap drops to it
            if {$mid_of($net) eq "tmid"} {
                riser [sd_left $cascode] [sd_mid $unit] $track(tmid)
            } else {
                stack [sd_left $cascode] $track($mid_of($net))
            }
        }
    }
}

# mid tracks between their first and last taps
foreach mid {cmid smid tmid} {
    set xs {}
    foreach {unit cascode net} $pfet_slices {
        if {[info exists mid_of($net)] && $mid_of($net) eq $mid} {
            lappend xs [sd_left $cascode]
        }
    }
    wire metal3 0.4 [lindex $xs 0] $track($mid) [lindex $xs end] $track($mid)
}

# ---------------------------------------------------------------------------
# Reference diodes
# ---------------------------------------------------------------------------
# Each diode's drain rises on metal 2 through the unit above it in the pfet
# row, which has no riser at that column.
foreach {name net} $diodes {
    drain_to_gate $name
    riser [sd_right $name] [sd_mid $name] $track($net)
}

# output tracks from their first tap to the pins
foreach net {vdac vsink vth vcas} {
    set x_start $x_right
    foreach {unit cascode line} $pfet_slices {
        if {$line eq $net} {
            set x_start [expr {min($x_start, [sd_right $cascode])}]
        }
    }
    to_pin $x_start $track($net)
}
to_pin $x_ibias $track(ibias)

# ---------------------------------------------------------------------------
# Dark-current reference
# ---------------------------------------------------------------------------
# dref: xmdref's drain across to xmdreft's source
wire metal1 0.3 [sd_right xmdref] [sd_mid xmdref] [sd_left xmdreft] [sd_mid xmdref]

# vdark: both gates joined below the channels, xmdreft's drain down to them
wire metal1 0.23 [gate_end xmdref] [gate_bottom xmdref] [gate_start xmdreft] [gate_bottom xmdref]
drain_to_gate xmdreft
stack [sd_right xmdreft] $track(vdark)

# xmdcas: drain to vdark, source to pdark, gate down from vcas
riser [sd_right xmdcas] [sd_mid xmdcas] $track(vdark)
riser [sd_left xmdcas] [sd_mid xmdcas] $track(pdark)
via1 [gate_x xmdcas] [gate_top xmdcas] h
wire metal2 0.3 [gate_x xmdcas] [gate_top xmdcas] [gate_x xmdcas] $track(vcas)
via2 [gate_x xmdcas] $track(vcas)

to_pin [sd_right xmdcas] $track(vdark)
to_pin [sd_left xmdcas] $track(pdark)

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
set x_pin [expr {$x_right - 0.3}]
foreach net {vss ibias pdark vdark vdac vsink vth vcas vdd} {
    if {$net eq "vss"} {
        set y $y_vss
    } elseif {$net eq "vdd"} {
        set y $y_vdd
    } else {
        set y $track($net)
    }
    pin $net metal3 $x_pin $y
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
puts "bias_gen: [grid $x_right] um by [grid [expr {$y_vdd + 0.3}]] um"
write_gds $output
quit -noprompt
