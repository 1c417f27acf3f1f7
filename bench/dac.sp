dac: level follower of cal_dac alone at code 6
* ============================================================================
* dac.sp  Level follower of cal_dac alone at code 6
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/cal_dac.spice

.param vdd=1.8

* ---------------------------------------------------------------------------
* Supply and DAC unit bias
* ---------------------------------------------------------------------------
vsup    vdd    0      {vdd}
iunit   vdd    vdac   5n
xunit   vdac   vdac   0      0    sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

* vdark held at vdd, so the dark copy is off and the sum carries the bench
* current alone
vdark   vdark  0      {vdd}

* ---------------------------------------------------------------------------
* Code 6
* ---------------------------------------------------------------------------
vcode0  code0  0      0
vcode1  code1  0      {vdd}
vcode2  code2  0      {vdd}
vcode3  code3  0      0

* ---------------------------------------------------------------------------
* Level sum and ring load
* ---------------------------------------------------------------------------
isum    vdd    sum    3.2n
* gates of the ring's sixteen active resistors
xring   0      vres   0      0    sky130_fd_pr__nfet_01v8  w=1 l=1 m=16
+ ad=0.5 as=0.5 pd=3 ps=3

xdut    code0  code1  code2  code3  vdac  vdark  sum  vres  vdd  0  cal_dac

* level and replica source at 3.2 nA, then at 0.32 nA
.control
dc isum 3.2n 0.32n -2.88n
let level   = v(sum)
let replica = v(xdut.srep)
let level_shift_mv     = 1e3*(level[0] - level[1])
let replica_shift_mv   = 1e3*(replica[0] - replica[1])
let follower_gain      = replica_shift_mv/level_shift_mv
let follower_offset_mv = 1e3*(replica[0] - level[0])
print follower_gain level_shift_mv replica_shift_mv follower_offset_mv
.endc
.end
