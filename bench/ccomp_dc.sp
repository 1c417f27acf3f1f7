ccomp threshold, supply current and settling
* ============================================================================
* ccomp_dc.sp  Comparator threshold, parked current and settling
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/bias_gen.spice
.include ../design/ccomp.spice

.param vdd=1.8

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
vsupply  vdd    0      {vdd}
vmeter   vdd    vddc   0

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
ibias    vdd    nin    50n
rbias    vdd    nin    100G
xpdark   0      pdark  sky130_fd_pr__photodiode  area=11300 perim=425
xbias    nin    pdark  vcas   vdark  vsink  vth    vdac   vdd    0  bias_gen
* vth gates of the other 15 comparators, plus 50 fF of wire
xthld    0      vth    0      0    sky130_fd_pr__nfet_01v8  w=1 l=4 m=30
cvth     vth    0      50f

* ---------------------------------------------------------------------------
* Flow current
* ---------------------------------------------------------------------------
* nfet mirror in place of the ring cell's flow transistor. The transient
* steps the flow from 0 to about 100 nA at 20 us and back at 60 us.
iflow    vdd    fgate  dc 0 pulse(0 85n 20u 10n 10n 40u 100u)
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
.model adcmod adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd})

.control
op
let half = v(vdd)/2
let high = 0.9*v(vdd)
let low  = 0.1*v(vdd)
set half = "$&half"
set high = "$&high"
set low  = "$&low"

* Threshold and supply less the flow through the diode, near Ith
dc iflow 0 30n 0.02n
meas dc threshold find i(vflow) when v(win)=$half
let parked     = i(vmeter) - i(vflow)
let parked_max = vecmax(parked)
let leak_zero  = parked[0]
let win_low    = v(win)[0]
print parked_max leak_zero win_low

* Headroom and high level up to full flow
dc iflow 0 400n 1n
meas dc iin_320n find v(iin) when i(vflow)=320n
meas dc win_high find v(win) when i(vflow)=100n
let parked      = i(vmeter) - i(vflow)
let parked_full = vecmax(parked)
print parked_full

* Settling to within 10% of the rail after each flow step
tran 20n 100u
meas tran flow_step   find i(vflow) at=59u
meas tran settle_up   trig at=20u targ v(win) val=$high rise=1
meas tran settle_down trig at=60u targ v(win) val=$low fall=1
.endc

.end
