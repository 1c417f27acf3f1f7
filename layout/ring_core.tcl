# ============================================================================
# ring_core.tcl  Ring cell and the eighteen-cell core
# ============================================================================
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ring_core.tcl

# ---------------------------------------------------------------------------
# Device sizes (um), as in the ring cell's schematic
# ---------------------------------------------------------------------------
#              device             W     L
set sizes {
    md     pfet_01v8          4     10
    mdt    pfet_01v8          1     2
    mp1    pfet_01v8          2     4
    mp2    pfet_01v8          2     4
    mp3    pfet_01v8          2     4
    mp2c   pfet_01v8          1     1
    mp3c   pfet_01v8          1     1
    mcas   nfet_01v8          1     1
    ms     nfet_01v8          1     2
    mf     nfet_01v8_lvt      2     0.5
    mcv    nfet_01v8_lvt      1     0.5
    mk     nfet_01v8          1     4
    mr     nfet_01v8          1     1
}

set output build/layout/ring_core.gds
set cells  16

source [file join [file dirname [info script]] draw.tcl]
devices $sizes

# ---------------------------------------------------------------------------
# Floor plan of the cell
# ---------------------------------------------------------------------------
# Two nfet rows at the bottom, four pfet rows in one n-well above. The guard
# rings stand 0.5 um apart, because rings laid on one another put their
# contacts too close, and local interconnect straps join them.
set margin   0.485
set space    0.5
set y_return 0.8
set y_ring   1.8
set n1       2.8
set n2       [expr {$n1 + [row_height mcas mk mr] + $space}]
set p1       [expr {$n2 + [row_height ms mf mcv] + 1.1}]
set p2       [expr {$p1 + [row_height mp3c mp2c] + $space}]
set p3       [expr {$p2 + [row_height mp1 mp2] + $space}]
set p4       [expr {$p3 + [row_height mp3 mdt] + $space}]
set p_top    [expr {$p4 + [devh md]}]
set height   [expr {$p_top + 0.6}]

set row_width 0
foreach row {{mcas mk mr} {ms mf mcv} {mp1 mp2} {md}} {
    set total [expr {$space * ([llength $row] - 1)}]
    foreach name $row { set total [expr {$total + [devw $name]}] }
    set row_width [expr {max($row_width, $total)}]
}
set pitch   [expr {$row_width + 2 * $margin}]
set x0(md)  $margin
set x0(mdt) [expr {$x0(md) + [devw md] - [devw mdt]}]
set x0(mp3) [expr {$x0(mdt) - $space - [devw mp3]}]


# ---------------------------------------------------------------------------
# Ring cell: devices
# ---------------------------------------------------------------------------
load ring_cell -force
box 0 0 0 0

place mcas $margin $n1
place mk   [after mcas] $n1
place mr   [after mk] $n1

place ms   $margin $n2
place mf   [after ms] $n2
place mcv  [after mf] $n2

place mp3c [expr {$x0(mp3) + $length(mp3) - $length(mp3c)}] $p1
place mp2c [after mp3c] $p1

place mp1  $margin $p2
place mp2  [after mp1] $p2

place mp3  $x0(mp3) $p3
# top-aligned under md, so that the two vdark gate strips face each other
place mdt  $x0(mdt) [expr {$p4 - $space - [devh mdt]}]

place md   $x0(md) $p4

rect nwell 0 [expr {$p1 - 0.265}] $pitch [expr {$p_top + 0.265}]

# guard rings joined into one vss and one vdd net
strap_across mcas mk $n1
strap_across mk mr $n1
strap_across ms mf $n2
strap_across mf mcv $n2
strap_up $margin [top_edge mcas] $n2
strap_across mp3c mp2c $p1
strap_across mp1 mp2 $p2
strap_across mp3 mdt [top_edge mdt]
strap_up $x0(mp2c) [top_edge mp2c] $p2
strap_up $x0(mp3) [top_edge mp1] $p3
strap_up $x0(mp3) [top_edge mp3] $p4

# ---------------------------------------------------------------------------
# Ring cell: supplies and bias lines
# ---------------------------------------------------------------------------
set y_vdd   $p_top
set y_vdark [gate_bottom md]
set y_sum   [sd_mid mp2]
set y_vcas  [gate_bottom mp3c]
set y_vsink [gate_top mk]
set y_vres  [gate_bottom mr]
set y_vss   $y_ring

foreach {y w} [list $y_vdd 0.6 $y_vdark 0.4 $y_sum 0.4 $y_vcas 0.4 \
                   $y_vsink 0.4 $y_vres 0.4 $y_vss 0.6] {
    wire metal3 $w 0 $y $pitch $y
}

# vdd: pfet sources on their rings, rings to the bus
foreach name {md mp1 mp2 mp3} { tie_left $name }
foreach x [list [expr {$margin + 1.5}] [expr {[right_edge md] - 1.5}]] {
    mcon $x $y_vdd
    via1 $x $y_vdd h
    via2 $x $y_vdd 0.6
}

# vss: nfet sources and the capacitor's channel ends on their rings,
# mk's bottom ring down to the bus between the c and cnext risers
foreach name {ms mk mcv} { tie_left $name }
tie_right mcv
foreach x [list [expr {[right_edge mk] - 0.5}] [expr {[right_edge mk] - 1.3}]] {
    mcon $x $n1
    via1 $x $n1 h
    wire metal2 0.3 $x $n1 $x $y_vss
    via2 $x $y_vss 0.6
}

# vdark: md's gate to the bus, mdt's gate by a jumper
via1 [expr {$margin + 2.5}] $y_vdark h
via2 [expr {$margin + 2.5}] $y_vdark
wire metal1 0.4 [gate_x mdt] [gate_top mdt] [gate_x mdt] [gate_bottom md]

# vcas: both output cascodes under the bus, the photodiode cascode by a riser
foreach name {mp3c mp2c} {
    via1 [gate_x $name] $y_vcas h
    via2 [gate_x $name] $y_vcas
}
via1 [gate_x mcas] [gate_top mcas] h
wire metal2 0.3 [gate_x mcas] [gate_top mcas] [gate_x mcas] $y_vcas
via2 [gate_x mcas] $y_vcas

# vsink and vres
# clear of the c riser, which comes down at mf's source strip
set x_vsink [expr {min([gate_x mk] - 1.0, [sd_left mf] - 0.65)}]
via1 $x_vsink $y_vsink h
via2 $x_vsink $y_vsink
via1 [gate_x mr] $y_vres h
via2 [gate_x mr] $y_vres

# ---------------------------------------------------------------------------
# Ring cell: pixel path
# ---------------------------------------------------------------------------
# dm: md's drain to mdt's source, round the gate strips' ends
set x_dm [expr {[sd_right md] + 0.45}]
set y_dm [expr {$p4 + 1.2}]
wire metal1 0.3 [sd_right md] $y_dm $x_dm $y_dm $x_dm [sd_mid mdt] [sd_right mdt] [sd_mid mdt]

# pg: mirror gates joined on metal 1, mp1 as the diode, mcas's drain by a riser
set y_pg [gate_top mp1]
wire metal1 0.23 [gate_end mp1] $y_pg [gate_start mp2] $y_pg
rect metal1 [expr {[sd_right mp1] - 0.115}] [expr {[sd_top mp1] - 0.3}] \
    [expr {[sd_right mp1] + 0.115}] [expr {$y_pg + 0.115}]
set x_pg [expr {([gate_start mp3] + [gate_end mp1]) / 2.0}]
wire metal1 0.4 $x_pg $y_pg $x_pg [gate_bottom mp3]
via1 [sd_right mcas] [sd_mid mcas]
wire metal2 0.3 [sd_right mcas] [sd_mid mcas] [sd_right mcas] [gate_bottom mp1]
via1 [sd_right mcas] [gate_bottom mp1] h

# pa: mp2's drain to mp2c's source, outside the gate strips' ends
set x_pa [expr {[sd_right mp2] + 0.45}]
wire metal1 0.3 [sd_right mp2] [sd_mid mp2] $x_pa [sd_mid mp2] \
    $x_pa [sd_mid mp2c] [sd_right mp2c] [sd_mid mp2c]

# pb: mp3's drain straight down to mp3c's source
via1 [sd_right mp3] [sd_mid mp3]
via1 [sd_right mp3c] [sd_mid mp3c]
wire metal2 0.3 [sd_right mp3] [sd_mid mp3] [sd_right mp3c] [sd_mid mp3c]

# sum: mp3c's drain up under the sum and vdd buses. The core joins it to
# one of the two (dummies to vdd).
set x_sum [sd_left mp3c]
via1 $x_sum [sd_mid mp3c]
wire metal2 0.3 $x_sum [sd_mid mp3c] $x_sum $y_vdd

# ---------------------------------------------------------------------------
# Ring cell: winner-take-all cell
# ---------------------------------------------------------------------------
# v: mp2c's drain down to mcv's gate, mcv and mf gates joined below,
# ms's drain to mf's upper gate strip on metal 1
set y_jog [expr {$p1 - 0.55}]
via1 [sd_left mp2c] [sd_mid mp2c]
wire metal2 0.3 [sd_left mp2c] [sd_mid mp2c] [sd_left mp2c] $y_jog \
    [gate_x mcv] $y_jog [gate_x mcv] [gate_top mcv]
via1 [gate_x mcv] [gate_top mcv] h
wire metal1 0.23 [gate_end mf] [gate_bottom mf] [gate_start mcv] [gate_bottom mf]
set x_v [expr {[sd_right ms] + 0.4}]
set y_v [expr {[sd_top ms] - 0.5}]
wire metal1 0.23 [sd_right ms] $y_v $x_v $y_v $x_v [gate_top mf] [gate_start mf] [gate_top mf]
box [grid [sd_left mp2c]]um [grid [expr {[sd_mid mp2c] - 1.0}]]um \
    [grid [sd_left mp2c]]um [grid [expr {[sd_mid mp2c] - 1.0}]]um
label v c metal2

# c: mf's source, ms's gate and the mk, mr drains, then the stub to the
# cell's left side under the vss bus
set x_c [sd_left mf]
via1 $x_c [sd_mid mf]
wire metal2 0.3 $x_c [sd_mid mf] $x_c $y_ring 0.4 $y_ring
# at the strip's right end, clear of the pg riser from mcas
set x_cg [expr {[gate_end ms] - 0.2}]
via1 $x_cg [gate_bottom ms] h
wire metal2 0.3 $x_cg [gate_bottom ms] $x_c [gate_bottom ms]
via1 [sd_right mk] [sd_mid mk]
wire metal2 0.3 $x_c [sd_mid mk] [sd_right mk] [sd_mid mk]
wire metal1 0.3 [sd_right mk] [sd_mid mk] [sd_left mr] [sd_mid mk]

# cnext: mr's source to the cell's right side
via1 [sd_right mr] [sd_mid mr]
wire metal2 0.3 [sd_right mr] [sd_mid mr] [sd_right mr] $y_ring [expr {$pitch - 0.4}] $y_ring

# pd: stacks on mdt's drain and mcas's source, joined on metal 4 and led to
# the bottom edge. The line also runs up under the vdd bus for the dummies.
set x_pd [sd_left mcas]
set x_pd_top [sd_left mdt]
foreach {x y} [list $x_pd_top [sd_mid mdt] $x_pd [sd_mid mcas]] {
    via1 $x $y
    via2 $x $y 0.5
    via3 $x $y
}
wire metal4 0.4 $x_pd_top $y_vdd $x_pd_top $y_jog $x_pd $y_jog $x_pd 0.2

# out: mf's drain to the bottom edge on metal 4
set x_out [sd_right mf]
via1 $x_out [sd_mid mf]
via2 $x_out [sd_mid mf] 0.5
via3 $x_out [sd_mid mf]
wire metal4 0.4 $x_out [sd_mid mf] $x_out 0.2

# ---------------------------------------------------------------------------
# Core: eighteen cells at one pitch, one orientation
# ---------------------------------------------------------------------------
load ring_core -force
box 0 0 0 0

set names [list xdummy0]
for {set k 0} {$k < $cells} {incr k} { lappend names xcell$k }
lappend names xdummy1

set i 0
foreach name $names {
    set x [expr {$i * $pitch}]
    set origin($name) $x
    box [grid $x]um 0um [grid $x]um 0um
    getcell ring_cell child 0 0 parent [grid $x]um 0um
    identify $name
    incr i
}

# dummies: pd and sum at vdd, c, cnext and out at vss
foreach name {xdummy0 xdummy1} {
    set x $origin($name)
    via2 [expr {$x + $x_sum}] $y_vdd
    via3 [expr {$x + $x_pd_top}] $y_vdd
    via3 [expr {$x + $x_out}] $y_vss
    via2 [expr {$x + 2.5}] $y_vss
    via2 [expr {$x + $pitch - 1.0}] $y_vss
}

# sum taps and the ring from each cell to the next
for {set k 0} {$k < $cells} {incr k} {
    set x $origin(xcell$k)
    via2 [expr {$x + $x_sum}] $y_sum
    if {$k < $cells - 1} {
        wire metal2 0.3 [expr {$x + $pitch - 0.45}] $y_ring [expr {$x + $pitch + 0.45}] $y_ring
    }
}

# Ring and sense node names on each cell's c and v, because a flattened
# extraction names an unlabelled net by its place and benches probe them
for {set k 0} {$k < $cells} {incr k} {
    set x $origin(xcell$k)
    square metal2 [expr {$x + $x_c}] [sd_mid mf] 0.3
    tag c$k metal2 [expr {$x + $x_c}] [sd_mid mf]
    square metal2 [expr {$x + [sd_left mp2c]}] [expr {[sd_mid mp2c] - 1.0}] 0.3
    tag v$k metal2 [expr {$x + [sd_left mp2c]}] [expr {[sd_mid mp2c] - 1.0}]
}

# return wire from cell 15 to cell 0 along the array
set x_last  [expr {$origin(xcell[expr {$cells - 1}]) + $pitch - 0.3}]
set x_first [expr {$origin(xcell0) + 0.3}]
wire metal2 0.3 $x_last $y_ring $x_last $y_return
wire metal2 0.3 $x_first $y_ring $x_first $y_return
via2 $x_last $y_return
via2 $x_first $y_return
wire metal3 0.4 $x_last $y_return $x_first $y_return

# ---------------------------------------------------------------------------
# Core: ports
# ---------------------------------------------------------------------------
for {set k 0} {$k < $cells} {incr k} {
    set x $origin(xcell$k)
    pin pd$k  metal4 [expr {$x + $x_pd}] 0.2
    pin out$k metal4 [expr {$x + $x_out}] 0.2
}
foreach {name y} [list sum $y_sum vcas $y_vcas vdark $y_vdark vsink $y_vsink \
                      vres $y_vres vdd $y_vdd vss $y_vss] {
    pin $name metal3 0.3 $y
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------
puts "ring_core: pitch [grid $pitch] um, cell height [grid $height] um,\
    array [grid [expr {[llength $names] * $pitch}]] um"
write_gds $output
quit -noprompt
