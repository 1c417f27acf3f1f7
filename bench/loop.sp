loop: phase margin of the level follower
* ============================================================================
* loop.sp  Phase margin of the level follower
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/ring_core.spice
.include ../design/ccomp.spice
.include ../design/cal_dac.spice
.include ../design/bias_gen.spice
.include photodiode.spice

* ---------------------------------------------------------------------------
* Method
* ---------------------------------------------------------------------------
* The follower is a unity-feedback loop from the level (sum) to the
* replica source (srep), so its closed-loop gain H = srep/sum gives the
* loop gain A = H/(1 - H) exactly. A small AC current into sum excites it
* and the DC operating point stays as it is. The blocks are wired as in
* the channel, because sum is not a port of the channel.

.param vdd=1.8
.csparam supply={vdd}
vsup     vdd   0  {vdd}
ibench   vdd   ibias  50n
rbench   vdd   ibias  1g
vspot    spot  0  8.0
vipk     ipk   0  1000
vcode0   code0 0  {vdd}
vcode1   code1 0  0
vcode2   code2 0  0
vcode3   code3 0  0
iprobe   0     sum  dc 0 ac 1p

xpd0  pd0  spot ipk lit_photodiode index=0
xpd1  pd1  spot ipk lit_photodiode index=1
xpd2  pd2  spot ipk lit_photodiode index=2
xpd3  pd3  spot ipk lit_photodiode index=3
xpd4  pd4  spot ipk lit_photodiode index=4
xpd5  pd5  spot ipk lit_photodiode index=5
xpd6  pd6  spot ipk lit_photodiode index=6
xpd7  pd7  spot ipk lit_photodiode index=7
xpd8  pd8  spot ipk lit_photodiode index=8
xpd9  pd9  spot ipk lit_photodiode index=9
xpd10 pd10 spot ipk lit_photodiode index=10
xpd11 pd11 spot ipk lit_photodiode index=11
xpd12 pd12 spot ipk lit_photodiode index=12
xpd13 pd13 spot ipk lit_photodiode index=13
xpd14 pd14 spot ipk lit_photodiode index=14
xpd15 pd15 spot ipk lit_photodiode index=15
xpdark pdark covered_photodiode

xbias  ibias pdark vcas vdark vsink vth vdac vdd 0 bias_gen
xdac   code0 code1 code2 code3 vdac sum vres vdd 0 cal_dac
xcore pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
+ out14 out15 sum vcas vdark vsink vres vdd 0 ring_core
xcomp0  out0  vth win0  vdd 0 ccomp
xcomp1  out1  vth win1  vdd 0 ccomp
xcomp2  out2  vth win2  vdd 0 ccomp
xcomp3  out3  vth win3  vdd 0 ccomp
xcomp4  out4  vth win4  vdd 0 ccomp
xcomp5  out5  vth win5  vdd 0 ccomp
xcomp6  out6  vth win6  vdd 0 ccomp
xcomp7  out7  vth win7  vdd 0 ccomp
xcomp8  out8  vth win8  vdd 0 ccomp
xcomp9  out9  vth win9  vdd 0 ccomp
xcomp10 out10 vth win10 vdd 0 ccomp
xcomp11 out11 vth win11 vdd 0 ccomp
xcomp12 out12 vth win12 vdd 0 ccomp
xcomp13 out13 vth win13 vdd 0 ccomp
xcomp14 out14 vth win14 vdd 0 ccomp
xcomp15 out15 vth win15 vdd 0 ccomp

* wire loads as in the channel
cw_vres   vres   0  40f
cw_sum    sum    0  40f

.control
foreach light 1000 10
  foreach code 1 8 15
    alter vipk dc = $light
    let bit0 = $code % 2
    let bit1 = floor($code/2) % 2
    let bit2 = floor($code/4) % 2
    let bit3 = floor($code/8) % 2
    alter vcode0 dc = bit0*supply
    alter vcode1 dc = bit1*supply
    alter vcode2 dc = bit2*supply
    alter vcode3 dc = bit3*supply
    ac dec 20 10 100meg
    let gain = v(xdac.srep)/v(sum)
    let loop_gain = gain/(1 - gain)
    let loop_db = db(loop_gain)
    let loop_deg = 180/pi*cph(loop_gain)
    meas ac crossover_hz when loop_db=0
    meas ac crossover_deg find loop_deg when loop_db=0
    let phase_margin_deg = 180 + crossover_deg
    echo light $light pA code $code
    print crossover_hz phase_margin_deg
  end
end
.endc
.end
