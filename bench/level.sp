level: level tracking of the replica against the winning cell
* ============================================================================
* level.sp  Level tracking of the replica against the winning cell
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/speckcentroid.spice
.include photodiode.spice
.include harness.spice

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
op
let level_1n = v(xdut.sum)
let c_1n     = v(xdut.xcore.c8)
let srep_1n  = v(xdut.xdac.srep)
alter vipk dc = 100
op
let level_100p = v(xdut.sum)
let c_100p     = v(xdut.xcore.c8)
let srep_100p  = v(xdut.xdac.srep)
alter vipk dc = 10
op
let level_10p = v(xdut.sum)
let c_10p     = v(xdut.xcore.c8)
let srep_10p  = v(xdut.xdac.srep)
let level_shift_100p_mv = 1e3*(level_1n - level_100p)
let c_shift_100p_mv     = 1e3*(c_1n - c_100p)
let level_shift_10p_mv  = 1e3*(level_1n - level_10p)
let c_shift_10p_mv      = 1e3*(c_1n - c_10p)
let tracking_100p       = level_shift_100p_mv/c_shift_100p_mv
let tracking_10p        = level_shift_10p_mv/c_shift_10p_mv
let gshift_100p_mv      = 1e3*((srep_100p - c_100p) - (srep_1n - c_1n))
let gshift_10p_mv       = 1e3*((srep_10p - c_10p) - (srep_1n - c_1n))
let follower_offset_mv  = 1e3*(srep_1n - level_1n)
print level_1n level_100p level_10p c_1n c_100p c_10p
print level_shift_100p_mv c_shift_100p_mv tracking_100p gshift_100p_mv
print level_shift_10p_mv c_shift_10p_mv tracking_10p gshift_10p_mv
print follower_offset_mv
.endc
.end
