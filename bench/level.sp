level: level tracking of the replica against the winning cell
* ============================================================================
* level.sp  Level tracking of the replica against the winning cell
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/speckcentroid.spice
.include photodiode.spice
.include harness.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* The run starts from the operating point at full supply (the ramp bench
* shows the supply coming up).
vsup   vdd   0  {vdd}

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
* Operating points of the channel with the spot at 8.0 px at 1 nA, 100 pA
* and 10 pA, at a fixed code of 8 from the bench. The replica source must
* follow the winning cell's c, so that the ring's conductance stays put.
.param vdd=1.8

vspot  spot   0  8.0
vipk   ipk    0  1000
vcode0 code0  0  0
vcode1 code1  0  0
vcode2 code2  0  0
vcode3 code3  0  {vdd}

.control
foreach light 1000 100 10
  alter vipk dc = $light
  op
  let level = v(xdut.sum)
  let cell = v(xdut.xcore.c8)
  let replica = v(xdut.xdac.srep)
  set level_$light = "$&level"
  set cell_$light = "$&cell"
  set replica_$light = "$&replica"
end
let level_shift_100p_mv = 1e3*($level_1000 - $level_100)
let cell_shift_100p_mv  = 1e3*($cell_1000 - $cell_100)
let level_shift_10p_mv  = 1e3*($level_1000 - $level_10)
let cell_shift_10p_mv   = 1e3*($cell_1000 - $cell_10)
let tracking_100p       = level_shift_100p_mv/cell_shift_100p_mv
let tracking_10p        = level_shift_10p_mv/cell_shift_10p_mv
let gshift_100p_mv      = 1e3*(($replica_100 - $cell_100) - ($replica_1000 - $cell_1000))
let gshift_10p_mv       = 1e3*(($replica_10 - $cell_10) - ($replica_1000 - $cell_1000))
let follower_offset_mv  = 1e3*($replica_1000 - $level_1000)
print level_shift_100p_mv cell_shift_100p_mv tracking_100p gshift_100p_mv
print level_shift_10p_mv cell_shift_10p_mv tracking_10p gshift_10p_mv
print follower_offset_mv
.endc
.end
