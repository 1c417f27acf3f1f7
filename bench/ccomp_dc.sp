ccomp threshold, supply current and settling
* ============================================================================
* ccomp_dc.sp  Comparator threshold, parked current and settling
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/ccomp.spice

.param vdd=1.8
.csparam supply={vdd}

* Gear integration keeps the supply current free of trapezoidal ringing after
* each edge, which would otherwise read as parked current.
.option method=gear

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
vsupply  vdd    0      {vdd}
vmeter   vdd    vddc   0

* ---------------------------------------------------------------------------
* Threshold bias
* ---------------------------------------------------------------------------
* vth from a bench diode of the consumers' size at Ith = 10 nA, so that the
* threshold reads the comparator alone and not bias_gen's mirror ratio
ith      vdd    vth    10n
rth      vdd    vth    100G
xthd     vth    vth    0      0    sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
* vth gates of the other 15 comparators, plus 50 fF of wire
xthld    0      vth    0      0    sky130_fd_pr__nfet_01v8  w=1 l=4 m=30
+ ad=0.5 as=0.5 pd=3 ps=3
cvth     vth    0      50f

* ---------------------------------------------------------------------------
* Flow current
* ---------------------------------------------------------------------------
* nfet mirror in place of the ring cell's flow transistor. The transient
* ramps the flow from about 6 to 11 nA and back at 0.25 nA/ms, slow enough for
* win to settle at each point, then steps it from 0 to about 100 nA at
* 40.5 ms and back at 40.54 ms.
iflow    vdd    fgate  dc 0 pwl(0 0 0.1m 5n 20.1m 9.5n 20.3m 9.5n 40.3m 5n
+ 40.4m 0 40.5m 0 40.50001m 88n 40.54m 88n 40.54001m 0 40.6m 0)
xfdiode  fgate  fgate  0      0    sky130_fd_pr__nfet_01v8  w=2 l=2
+ ad=1 as=1 pd=5 ps=5
xfout    fdrain fgate  0      0    sky130_fd_pr__nfet_01v8  w=2 l=2
+ ad=1 as=1 pd=5 ps=5
vflow    iin    fdrain 0

xcomp    iin    vth    win    vddc   0      ccomp

* ---------------------------------------------------------------------------
* Output load
* ---------------------------------------------------------------------------
cwin     win    0      10f
aadc     [win]  [wdig] adcmod
.model adcmod adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})

.control
let half = $&supply/2
let high = 0.9*$&supply
let low  = 0.1*$&supply
set half = "$&half"
set high = "$&high"
set low  = "$&low"

* Zero flow
op
let leak_zero = i(vmeter) - i(vflow)
let win_zero  = v(win)
print leak_zero win_zero

* Static points above the threshold. The sweep stays clear of the threshold,
* where the hysteresis makes the DC solution depend on the sweep.
dc iflow 20n 400n 1n
meas dc iin_320n find v(iin) when i(vflow)=320n
meas dc win_100n find v(win) when i(vflow)=100n
let parked      = i(vmeter) - i(vflow)
let parked_high = vecmax(parked)
print parked_high

* Slow ramp through the threshold and back, then the steps
tran 1u 40.6m 0 5u
meas tran threshold_up   find i(vflow) when v(win)=$half rise=1
meas tran threshold_down find i(vflow) when v(win)=$half fall=1
meas tran up_at          when v(win)=$half rise=1
meas tran down_at        when v(win)=$half fall=1

* Supply less the flow, 0.1 ms clear of each edge of win, which snaps slowly
* at these currents
let parked     = i(vmeter) - i(vflow)
let settled    = (time gt 0.2m) * (time lt up_at - 0.1m)
let settled    = settled + (time gt up_at + 0.1m) * (time lt down_at - 0.1m)
let settled    = settled + (time gt down_at + 0.1m) * (time lt 40.29m)
let parked_max = vecmax(parked * settled)
print parked_max

* Settling to within 10% of the rail after each step
meas tran flow_step find i(vflow) at=40.539m
meas tran win_high  find v(win) at=40.539m
meas tran win_low   find v(win) at=40.599m
meas tran rise_at   when v(win)=$high rise=2
meas tran fall_at   when v(win)=$low fall=2
let settle_up   = rise_at - 40.5m
let settle_down = fall_at - 40.54m
print settle_up settle_down
.endc

.end
