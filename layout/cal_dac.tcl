# ============================================================================
# cal_dac.tcl  Level follower, current DAC and replica
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cal_dac.tcl

# ---------------------------------------------------------------------------
# Device sizes (um)
# ---------------------------------------------------------------------------
# The follower inputs and the widest DAC switch are split into fingers of
# W = 4, which LVS merges back into the schematic's W = 8 devices.
#              device             W     L
set sizes {
    mid0   pfet_01v8          4     4
    mi1a   pfet_01v8          4     4
    mi2a   pfet_01v8          4     4
    mi2b   pfet_01v8          4     4
    mi1b   pfet_01v8          4     4
    mid1   pfet_01v8          4     4
    ml4    nfet_01v8          2     4
    mfs1   nfet_01v8          2     4
    mfs2   nfet_01v8          2     4
    mfs3   nfet_01v8          2     4
    mfs4   nfet_01v8          2     4
    ml5    nfet_01v8          2     4
    t0     pfet_01v8          1     0.5
    t1     pfet_01v8          1     0.5
    t2     pfet_01v8          2     0.5
    t3     pfet_01v8          4     0.5
    s0     pfet_01v8          1     0.5
    s1     pfet_01v8          2     0.5
    s2     pfet_01v8          4     0.5
    s3a    pfet_01v8          4     0.5
    s3b    pfet_01v8          4     0.5
    mrep0  nfet_01v8          1     1
    mrep1  nfet_01v8          1     1
    mrep2  nfet_01v8          1     1
    mrep3  nfet_01v8          1     1
    mrep4  nfet_01v8          1     1
    mrep5  nfet_01v8          1     1
    mrep6  nfet_01v8          1     1
    mrep7  nfet_01v8          1     1
    drv0p  pfet_01v8          0.42  1
    drv1p  pfet_01v8          0.42  1
    drv2p  pfet_01v8          0.42  1
    drv3p  pfet_01v8          0.42  1
    drv0n  nfet_01v8          0.42  1
    drv1n  nfet_01v8          0.42  1
    drv2n  nfet_01v8          0.42  1
    drv3n  nfet_01v8          0.42  1
    msd    pfet_01v8          4     10
    msdt   pfet_01v8          1     2
    msdd   nfet_01v8          1     4
    msds   nfet_01v8          1     4
    ml1    nfet_01v8          1     2
    ml2    nfet_01v8          1     2
    ml3    nfet_01v8          1     2
    mbn    nfet_01v8          1     4
    mcc    nfet_01v8          5     5
    ud0    pfet_01v8          1     4
    ud1    pfet_01v8          1     4
    mbp    pfet_01v8          1     4
    v0a    pfet_01v8          1     8
}
foreach name {u0a u1a u1b u2a u2b u2c u2d u3a u3b u3c u3d u3e u3f u3g u3h
              v1a v2a v2b v3a v3b v3c v3d} {
    lappend sizes $name pfet_01v8 1 4
}

set output build/layout/cal_dac.gds

source [file join [file dirname [info script]] draw.tcl]
devices $sizes

# ---------------------------------------------------------------------------
# Floor plan
# ---------------------------------------------------------------------------
# Three rows: nfets at the bottom, the switches, drivers, follower pair and
# dark copy above them, and the DAC row on top, the two pfet rows in one
# n-well. Every port leaves on metal 3 at the right edge, 1.5 um apart, so
# the lines that reach it run straight at those heights. The vss rail lies
# on the nfet rings' lower line, its edge at y = 0.
set margin   0.485
set y_c      0.3
set y_code0  [expr {$y_c + 1.5}]
set y_code1  [expr {$y_c + 3.0}]
set y_sum    [expr {$y_c + 4.5}]
set y_code2  [expr {$y_c + 6.0}]
set y_code3  [expr {$y_c + 7.5}]
set y_vres   [expr {$y_c + 9.0}]
set y_vdark  [expr {$y_c + 10.5}]
set y_vdac   [expr {$y_c + 12.0}]

# the switch drains meet vres and tail at mid-height of a 1 um strip
set y_b      [expr {$y_vres - 1.33}]
set y_tail   $y_vres
set y_srep   [expr {$y_c + 1.5}]

# switch gate lines. sw0 and sw1 end at their drivers before code2 and code3
# start at theirs, so they share those heights.
set y_sw(2)  [expr {$y_sum + 0.75}]
set y_sw(0)  $y_code2
set y_sw(3)  [expr {$y_code2 + 0.75}]
set y_sw(1)  $y_code3

# follower pair: gates at the strips' ends, sources and drains between. The
# gate vias sit near the strips' left ends, so the drops to the nfet row
# pass through the channels' free middles.
set gate_via    1.2
set y_pair_srep [expr {$y_b + 0.51}]
set y_pair_dn   [expr {$y_b + 2.83}]
set y_pair_fg   [expr {$y_b + 4.15}]
set y_pair_sum  [expr {$y_b + 5.15}]

# eight unit tracks, the top two over the DAC row itself
set tracks {u3 u2 u1 u0 v3 v2 v1 v0}
set y_a [expr {$y_pair_sum + 0.7 + 0.7 * ([llength $tracks] - 1) - 1.33}]
set j 0
foreach net $tracks {
    set y_track($net) [expr {$y_a + 1.33 - 0.7 * $j}]
    incr j
}
set y_vdd  [expr {$y_a + [devh u0a]}]
set block_height [expr {$y_vdd + 0.3}]

# ---------------------------------------------------------------------------
# Local helpers
# ---------------------------------------------------------------------------
proc stack {x y {pad 0.38}} {
    via1 $x $y
    via2 $x $y $pad
}

# first-metal line along the lower gate strips of a run of devices
proc gate_line {first last} {
    set y [gate_bottom $first]
    wire metal1 0.23 [gate_start $first] $y [gate_end $last] $y
}

# drain strip to the lower gate strip
proc diode_right {name} {
    set x [sd_right $name]
    set y [gate_bottom $name]
    rect metal1 [expr {[gate_end $name] - 0.1}] [expr {$y - 0.115}] [expr {$x + 0.115}] [expr {$y + 0.115}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [sd_mid $name]
}
proc diode_left {name} {
    set x [sd_left $name]
    set y [gate_bottom $name]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {[gate_start $name] + 0.1}] [expr {$y + 0.115}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.115}] [expr {$x + 0.115}] [sd_mid $name]
}

# right strip of one device to the left strip of the next
proc link {left right y} {
    wire metal1 0.3 [sd_right $left] $y [sd_left $right] $y
}

# every terminal on the ring's own rail
proc dummy {name} {
    tie_left $name
    tie_right $name
    diode_left $name
}

proc strap_row {names y} {
    foreach left [lrange $names 0 end-1] right [lrange $names 1 end] {
        strap_across $left $right $y
    }
}

# ring strap to a supply rail on metal 3
proc rail_tap {x y} {
    mcon $x $y
    via1 $x $y h
    via2 $x $y 0.6
}

# source strips of a switch row starting at x, with the track each rises to
proc switch_rises {names x} {
    set rises {}
    foreach name $names {
        set net [expr {[string index $name 0] eq "t" ? "v" : "u"}][string index $name 1]
        lappend rises [list [expr {$x + 0.57}] $::y_track($net)]
        set x [expr {$x + [devw $name] + $::space}]
    }
    return $rises
}

# a second-metal rise to height y at x keeps clear of the unit drains,
# which drop from the DAC row to their own tracks
proc clear_of_drops {rises} {
    foreach rise $rises {
        lassign $rise xr yr
        foreach drop $::drops {
            lassign $drop xd yd
            if {abs($xr - $xd) < 0.7 && $yr > $yd - 0.7} { return 0 }
        }
    }
    return 1
}

proc place_row {names x y} {
    foreach name $names {
        place $name $x $y
        set x [after $name]
    }
}

# ---------------------------------------------------------------------------
# DAC row order
# ---------------------------------------------------------------------------
# Each weight is mirrored about the bias diode at the centre, with the
# single units u0 and v1 on either side of it. The tail's half unit (L = 8)
# stands alone at the left end, inside the dummy.
set half {u3 u2 u3 v3 u1 u3 v2 u2 v3 u3}
set order [concat v0 [lreverse $half] u0 bp v1 $half]
set row_a [list ud0]
foreach group $order {
    if {$group eq "bp"} {
        lappend row_a mbp
        continue
    }
    if {![info exists used($group)]} { set used($group) 0 }
    lappend row_a ${group}[string index abcdefgh $used($group)]
    incr used($group)
}
lappend row_a ud1
set dac_units [lrange $row_a 1 end-1]

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------
load cal_dac -force
box 0 0 0 0

# follower pair over its loads and sink mirror, one pitch
set pair  {mid0 mi1a mi2a mi2b mi1b mid1}
set loads {ml4 mfs1 mfs2 mfs3 mfs4 ml5}
place_row $pair  $margin $y_b
place_row $loads $margin $y_c

# DAC row first, because its drains fix where the switch sources may rise
place_row $row_a $margin $y_a
set block_width [expr {[right_edge ud1] + $margin}]
foreach name $dac_units {
    if {$name ne "mbp"} {
        lappend drops [list [sd_right $name] $y_track([string range $name 0 1])]
    }
}

# code switches over the replica stack, moved right until no source rise
# meets a unit drain
set switches {t0 t1 t2 t3 s0 s1 s2 s3a s3b}
set replica  {mrep0 mrep1 mrep2 mrep3 mrep4 mrep5 mrep6 mrep7}
set x_switch [after mid1]
while {![clear_of_drops [switch_rises $switches $x_switch]]} {
    set x_switch [expr {$x_switch + 0.1}]
}
place_row $switches $x_switch $y_b
place_row $replica  $x_switch $y_c

# gate drivers, the pfet over its nfet
set x_driver [expr {max([after s3b], [after mrep7])}]
for {set k 0} {$k < 4} {incr k} {
    place drv${k}p $x_driver $y_b
    place drv${k}n $x_driver $y_c
    set x_driver [after drv${k}p]
}

# dark residual copy, the nfet pair's gap under msdt's drain
place_row {msd msdt} $x_driver $y_b
set x_sdn [sd_right msdt]
place msds [expr {$x_sdn + $space / 2.0}] $y_c
place msdd [expr {$x0(msds) - [devw msdd] - $space}] $y_c

# level diodes, DAC bias and loop capacitor, mbn moved right until its
# drain's rise to vpu clears the unit drains
place_row {ml1 ml2 ml3} [after msds] $y_c
set x [after ml3]
while {![clear_of_drops [list [list [expr {$x + $length(mbn) + 0.86}] $y_a]]]} {
    set x [expr {$x + 0.1}]
}
place mbn $x $y_c
place mcc [after mbn] $y_c

# ---------------------------------------------------------------------------
# Wells and rails
# ---------------------------------------------------------------------------
rect nwell [expr {$margin - 0.265}] [expr {$y_b - 0.265}] \
    [expr {[right_edge msdt] + 0.265}] [expr {$y_vdd + 0.265}]
rect nwell [expr {$margin - 0.265}] [expr {$y_a - 0.265}] \
    [expr {$block_width - $margin + 0.265}] [expr {$y_vdd + 0.265}]

set row_b [concat $pair $switches drv0p drv1p drv2p drv3p msd msdt]
set row_c [concat $loads $replica drv0n drv1n drv2n drv3n msdd msds ml1 ml2 ml3 mbn mcc]
strap_row $row_a $y_vdd
strap_row $row_b $y_b
strap_row $row_c $y_c
# pfet rings up to the DAC row's
foreach name {mid0 mid1 msd} {
    strap_up [expr {$x0($name) + 2.0}] [top_edge $name] $y_a
}

rect metal3 0 [expr {$y_c - 0.3}] $block_width [expr {$y_c + 0.3}]
rect metal3 0 [expr {$y_vdd - 0.3}] $block_width [expr {$y_vdd + 0.3}]
foreach left [lrange $row_c 0 end-1] right [lrange $row_c 1 end] {
    rail_tap [expr {([right_edge $left] + $x0($right)) / 2.0}] $y_c
}
foreach left [lrange $row_a 0 end-1] right [lrange $row_a 1 end] {
    rail_tap [expr {([right_edge $left] + $x0($right)) / 2.0}] $y_vdd
}

# ---------------------------------------------------------------------------
# DAC row
# ---------------------------------------------------------------------------
foreach name $row_a { tie_left $name }
foreach name {ud0 ud1} { dummy $name }

# vpu: every unit gate on one line, mbp as the diode
gate_line [lindex $dac_units 0] [lindex $dac_units end]
diode_right mbp

# unit drains down to their tracks
set y_drain [sd_mid u0a]
foreach name $dac_units {
    if {$name eq "mbp"} continue
    set net [string range $name 0 1]
    set x [sd_right $name]
    via1 $x $y_drain
    wire metal2 0.3 $x $y_drain $x $y_track($net)
    via2 $x $y_track($net)
    lappend ends($net) $x
}

# ---------------------------------------------------------------------------
# Follower pair and its loads
# ---------------------------------------------------------------------------
foreach name {mid0 mid1} { dummy $name }
foreach name $loads { tie_left $name }

# tail on the sources, dn and fg on the drains
foreach name {mi1a mi2a mi2b mi1b} { stack [sd_left $name] $y_tail }
foreach name {mi1a mi1b} { stack [sd_right $name] $y_pair_dn }
foreach name {mi2a mi2b} { stack [sd_right $name] $y_pair_fg }

# gates: srep on the lower strips of mi1, sum on the upper strips of mi2
foreach name {mi1a mi1b} {
    via1 [expr {$x0($name) + $gate_via}] $y_pair_srep h
    via2 [expr {$x0($name) + $gate_via}] $y_pair_srep
}
foreach name {mi2a mi2b} {
    via1 [expr {$x0($name) + $gate_via}] $y_pair_sum h
    via2 [expr {$x0($name) + $gate_via}] $y_pair_sum
}

# drops to the nfet row
set x_dn   [sd_right ml4]
set x_fg   [gate_x mfs2]
set x_srep [gate_x mfs3]
set x_sum  [gate_x mfs1]
wire metal3 0.3 [expr {$x0(mi1a) + $gate_via}] $y_pair_srep [expr {$x0(mi1b) + $gate_via}] $y_pair_srep
wire metal3 0.3 $x_dn $y_pair_dn [sd_right mi1b] $y_pair_dn
wire metal3 0.3 $x_fg $y_pair_fg [sd_right mi2b] $y_pair_fg
wire metal3 0.3 $x_sum $y_pair_sum [expr {$x0(mi2b) + $gate_via}] $y_pair_sum

via2 $x_dn $y_pair_dn
wire metal2 0.3 $x_dn $y_pair_dn $x_dn [expr {$y_c + 2.5}]
via1 $x_dn [expr {$y_c + 2.5}]
diode_right ml4

via2 $x_fg $y_pair_fg
wire metal2 0.3 $x_fg $y_pair_fg $x_fg [gate_bottom mfs2]
via1 $x_fg [gate_bottom mfs2] h
gate_line mfs1 ml5
diode_right ml5

via2 $x_srep $y_pair_srep
wire metal2 0.3 $x_srep $y_pair_srep $x_srep $y_srep
via2 $x_srep $y_srep
tag srep metal2 $x_srep [expr {($y_pair_srep + $y_srep) / 2.0}]

via2 $x_sum $y_pair_sum
wire metal2 0.3 $x_sum $y_pair_sum $x_sum $y_sum
via2 $x_sum $y_sum

# srep: sink drains to the replica's source
foreach name {mfs1 mfs2 mfs3 mfs4} { stack [sd_right $name] $y_srep }

# ---------------------------------------------------------------------------
# Replica stack
# ---------------------------------------------------------------------------
gate_line mrep0 mrep7
diode_left mrep0
foreach left [lrange $replica 0 end-1] right [lrange $replica 1 end] {
    link $left $right [sd_mid $right]
}
stack [sd_right mrep7] $y_srep
wire metal3 0.3 [sd_right mfs1] $y_srep [sd_right mrep7] $y_srep

# ---------------------------------------------------------------------------
# Code switches
# ---------------------------------------------------------------------------
# Sources rise to the unit tracks, drains sit on tail or vres, and each
# gate strip drops on first metal to its bit's line.
foreach name $switches {
    set bit [string index $name 1]
    stack [sd_right $name] $y_vres
    set net [expr {[string index $name 0] eq "t" ? "v$bit" : "u$bit"}]
    set x [sd_left $name]
    via1 $x [sd_mid $name]
    wire metal2 0.3 $x [sd_mid $name] $x $y_track($net)
    via2 $x $y_track($net)
    lappend ends($net) $x

    set x [gate_x $name]
    wire metal1 0.3 $x [gate_bottom $name] $x $y_sw($bit)
    via1 $x $y_sw($bit) h
    via2 $x $y_sw($bit)
    if {![info exists sw_start($bit)]} { set sw_start($bit) $x }
}
wire metal3 0.3 [sd_left mi1a] $y_tail [sd_right t3] $y_tail
wire metal3 0.3 [sd_right s0] $y_vres [expr {$block_width - 0.3}] $y_vres

# vres down to the replica's gate line, between s0 and s1
set x_vres [expr {$x0(s1) - $space / 2.0}]
via2 $x_vres $y_vres
wire metal2 0.3 $x_vres $y_vres $x_vres [gate_bottom mrep0]
via1 $x_vres [gate_bottom mrep0] h

foreach net $tracks {
    set xs [lsort -real $ends($net)]
    wire metal3 0.3 [lindex $xs 0] $y_track($net) [lindex $xs end] $y_track($net)
}

# ---------------------------------------------------------------------------
# Gate drivers
# ---------------------------------------------------------------------------
# code on the joined gates, sw on the joined drains
for {set k 0} {$k < 4} {incr k} {
    set p drv${k}p
    set n drv${k}n
    tie_left $p
    tie_left $n
    wire metal1 0.4 [gate_x $n] [gate_top $n] [gate_x $p] [gate_bottom $p]
    via1 [sd_right $n] [sd_mid $n]
    via1 [sd_right $p] [sd_mid $p]
    wire metal2 0.3 [sd_right $n] [sd_mid $n] [sd_right $p] [sd_mid $p]
    via2 [sd_right $p] $y_sw($k)
    wire metal3 0.3 $sw_start($k) $y_sw($k) [sd_right $p] $y_sw($k)

    set y [set y_code$k]
    via1 [gate_x $p] $y h
    via2 [gate_x $p] $y
    wire metal3 0.3 [gate_x $p] $y [expr {$block_width - 0.3}] $y
}

# ---------------------------------------------------------------------------
# Dark residual mirror
# ---------------------------------------------------------------------------
tie_left msd
link msd msdt [sd_mid msdt]
gate_line msd msdt
set x_vdark [gate_x msd]
via1 $x_vdark [gate_bottom msd] h
wire metal2 0.3 $x_vdark [gate_bottom msd] $x_vdark $y_vdark
via2 $x_vdark $y_vdark
wire metal3 0.3 $x_vdark $y_vdark [expr {$block_width - 0.3}] $y_vdark

# sdn straight down from msdt's drain into the nfet pair's gap
via1 $x_sdn $y_vres
wire metal2 0.3 $x_sdn $y_vres $x_sdn [gate_bottom msds]
via1 $x_sdn [gate_bottom msds] h
foreach name {msdd msds} { tie_left $name }
gate_line msdd msds
diode_right msdd
via1 [sd_right msds] [sd_mid msds]
wire metal2 0.3 [sd_right msds] [sd_mid msds] [sd_right msds] $y_sum
via2 [sd_right msds] $y_sum

# ---------------------------------------------------------------------------
# Level diodes, DAC bias, loop capacitor
# ---------------------------------------------------------------------------
foreach name {ml1 ml2 ml3} {
    tie_left $name
    diode_right $name
}
gate_line ml1 ml3
set x [expr {[after ml1] - $space / 2.0}]
via1 $x [gate_bottom ml1] h
wire metal2 0.3 $x [gate_bottom ml1] $x $y_sum
via2 $x $y_sum
wire metal3 0.3 $x_sum $y_sum [expr {$block_width - 0.3}] $y_sum

# vpu up to the DAC row's gate line, vdac to its port
tie_left mbn
set x_vpu [sd_right mbn]
via1 $x_vpu [sd_mid mbn]
wire metal2 0.3 $x_vpu [sd_mid mbn] $x_vpu [gate_bottom ud0]
via1 $x_vpu [gate_bottom ud0] h
set x [gate_x mbn]
via1 $x [gate_top mbn] h
wire metal2 0.3 $x [gate_top mbn] $x $y_vdac
via2 $x $y_vdac
wire metal3 0.3 $x $y_vdac [expr {$block_width - 0.3}] $y_vdac

tie_left mcc
tie_right mcc
set x [gate_x mcc]
via1 $x [gate_top mcc] h
wire metal2 0.3 $x [gate_top mcc] $x $y_vres
via2 $x $y_vres

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------
foreach {name y} [list vss $y_c code0 $y_code0 code1 $y_code1 sum $y_sum \
                      code2 $y_code2 code3 $y_code3 vres $y_vres vdark $y_vdark \
                      vdac $y_vdac vdd $y_vdd] {
    rect metal3 [expr {$block_width - 0.5}] [expr {$y - 0.2}] $block_width [expr {$y + 0.2}]
    pin $name metal3 [expr {$block_width - 0.3}] $y
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
puts "cal_dac: [grid $block_width] x [grid $block_height] um"
write_gds $output
quit -noprompt
