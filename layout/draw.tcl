# ============================================================================
# draw.tcl  Drawing primitives shared by every layout script
# ============================================================================
# Sourced by each block's script after Magic has read the kit's rc file.
# Every coordinate is in um, snapped to the 5 nm grid.

# ---------------------------------------------------------------------------
# Shapes
# ---------------------------------------------------------------------------
proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    set xa [grid [expr {min($x1, $x2)}]]
    set xb [grid [expr {max($x1, $x2)}]]
    set ya [grid [expr {min($y1, $y2)}]]
    set yb [grid [expr {max($y1, $y2)}]]
    box ${xa}um ${ya}um ${xb}um ${yb}um
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# wire of one width through the corner points x1 y1 x2 y2 ...
proc wire {layer width args} {
    set half [expr {$width / 2.0}]
    foreach {xa ya} [lrange $args 0 end-2] {xb yb} [lrange $args 2 end] {
        if {$xb eq ""} break
        rect $layer [expr {min($xa, $xb) - $half}] [expr {min($ya, $yb) - $half}] \
            [expr {max($xa, $xb) + $half}] [expr {max($ya, $yb) + $half}]
    }
}

# ---------------------------------------------------------------------------
# Vias
# ---------------------------------------------------------------------------
# Via1 on a first-metal terminal. The pad is long across a thin strip
# (dir h for a gate strip, v for a drain or source strip), because the strips
# are 0.23 um wide and via1 needs 0.26 um of metal 1.
proc via1 {x y {dir v}} {
    if {$dir eq "h"} {
        rect metal1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    } else {
        rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    }
    square metal2 $x $y 0.32
    square via1 $x $y 0.26
}

proc via2 {x y {pad 0.38}} {
    square metal2 $x $y 0.38
    square metal3 $x $y $pad
    square via2 $x $y 0.28
}

proc via3 {x y} {
    square metal3 $x $y 0.5
    square metal4 $x $y 0.4
    square via3 $x $y 0.32
}

# local interconnect to metal 1 on a guard ring
proc mcon {x y} {
    rect metal1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]
    square locali $x $y 0.17
    square mcon $x $y 0.17
}

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------
# a port of the cell, on a small pad of its own metal
proc pin {name layer x y} {
    square $layer $x $y 0.4
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
    port make
}

# a net name that benches probe, on metal already drawn there
proc tag {name layer x y} {
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    label $name c $layer
}

# ---------------------------------------------------------------------------
# Devices from the kit's generators
# ---------------------------------------------------------------------------
# The generator draws each device with its guard ring, the ring centred on
# the cell boundary, source and drain strips on metal 1 left and right, and
# gate strips on metal 1 below and above the channel. A script lists its
# devices as {name device w l ...} and calls devices on the list.
set space 0.5

proc devices {sizes} {
    foreach {name device w l} $sizes {
        set ::kind($name)   $device
        set ::width($name)  $w
        set ::length($name) $l
    }
}

proc is_pfet {name} {
    return [string match pfet* $::kind($name)]
}

proc devw {name} { return [expr {$::length($name) + 1.43}] }
proc devh {name} { return [expr {$::width($name) + ([is_pfet $name] ? 1.66 : 1.57)}] }
proc right_edge {name} { return [expr {$::x0($name) + [devw $name]}] }
proc top_edge {name}   { return [expr {$::y0($name) + [devh $name]}] }

proc sd_left {name}  { return [expr {$::x0($name) + 0.57}] }
proc sd_right {name} { return [expr {$::x0($name) + $::length($name) + 0.86}] }
proc sd_mid {name} {
    return [expr {$::y0($name) + ([is_pfet $name] ? 0.83 : 0.785) + $::width($name) / 2.0}]
}
proc sd_top {name} {
    return [expr {$::y0($name) + ([is_pfet $name] ? 0.83 : 0.785) + $::width($name)}]
}
proc gate_x {name}      { return [expr {$::x0($name) + 0.715 + $::length($name) / 2.0}] }
proc gate_start {name}  { return [expr {$::x0($name) + 0.735}] }
proc gate_end {name}    { return [expr {$::x0($name) + $::length($name) + 0.695}] }
proc gate_bottom {name} { return [expr {$::y0($name) + 0.51}] }
proc gate_top {name} {
    return [expr {$::y0($name) + $::width($name) + ([is_pfet $name] ? 1.15 : 1.06)}]
}

proc place {name x y} {
    set ::x0($name) $x
    set ::y0($name) $y
    box [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    magic::gencell sky130::sky130_fd_pr__$::kind($name) $name \
        w $::width($name) l $::length($name) nf 1 m 1
}

proc after {name} { return [expr {[right_edge $name] + $::space}] }

proc row_height {args} {
    set height 0
    foreach name $args { set height [expr {max($height, [devh $name])}] }
    return $height
}

# source strip tied to the guard ring beside it on local interconnect
proc tie_left {name} {
    set y [sd_mid $name]
    rect locali [expr {$::x0($name) - 0.085}] [expr {$y - 0.15}] \
        [expr {[sd_left $name] + 0.085}] [expr {$y + 0.15}]
}
proc tie_right {name} {
    set y [sd_mid $name]
    rect locali [expr {[sd_right $name] - 0.085}] [expr {$y - 0.15}] \
        [expr {[right_edge $name] + 0.085}] [expr {$y + 0.15}]
}

# guard rings of neighbours joined on local interconnect
proc strap_across {left right y} {
    rect locali [expr {[right_edge $left] - 0.085}] [expr {$y - 0.085}] \
        [expr {$::x0($right) + 0.085}] [expr {$y + 0.085}]
}
proc strap_up {x y1 y2} {
    rect locali [expr {$x - 0.085}] [expr {$y1 - 0.085}] [expr {$x + 0.085}] [expr {$y2 + 0.085}]
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
proc write_gds {path} {
    select top cell
    file mkdir [file dirname $path]
    gds write $path
}
