loop: phase margins of the level follower and the winning cell
* ============================================================================
* loop.sp  Phase margins of the channel's feedback loops
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/ring_cell.spice
.include ../../design/ccomp.spice
.include ../../design/cal_dac.spice
.include ../../design/bias_gen.spice
.include ../photodiode.spice

* ---------------------------------------------------------------------------
* Method
* ---------------------------------------------------------------------------
* Level follower: a unity-feedback loop from the level (sum) to the replica
* source (srep), so its closed-loop gain H = srep/sum gives the loop gain
* A = H/(1 - H) exactly. A small AC current into sum excites it.
*
* Winning cell: the sense and flow loop of cell 8, the centre winner of a
* spot at 8.0 px, is opened at its flow gate by a 0 V source between v8 and
* fg8, which keeps the operating point and the flow gate's load on the
* loop. Two AC runs (Middlebrook's double injection) give the voltage and
* current loop gains Tv = -v(v8)/v(fg8) and Ti = iinj/i(vprobe) - 1, and
* the loop gain is T = (Tv*Ti - 1)/(Tv + Ti + 2).
*
* The blocks are wired as in the channel, because sum is not a port of the
* channel. The ring is built here from ring_cell as ring_core builds it,
* with the probe in cell 8, so the loops run on the schematic cells. Their
* wiring comes from the extraction of the drawn channel at run time.

.param vdd=1.8
.csparam supply={vdd}

* ---------------------------------------------------------------------------
* Supply, bias, spot and code
* ---------------------------------------------------------------------------
vsup     vdd    0      {vdd}
ibench   vdd    ibias  50n
rbench   vdd    ibias  1g
vspot    spot   0      8.0
vipk     ipk    0      1000
vcode0   code0  0      {vdd}
vcode1   code1  0      0
vcode2   code2  0      0
vcode3   code3  0      0

* ---------------------------------------------------------------------------
* Probes
* ---------------------------------------------------------------------------
ifollow  0      sum    dc 0 ac 0
vprobe   v8     fg8    dc 0 ac 0
iinject  0      v8     dc 0 ac 0

* ---------------------------------------------------------------------------
* Photodiodes
* ---------------------------------------------------------------------------
xpd0   pd0   spot ipk lit_photodiode index=0
xpd1   pd1   spot ipk lit_photodiode index=1
xpd2   pd2   spot ipk lit_photodiode index=2
xpd3   pd3   spot ipk lit_photodiode index=3
xpd4   pd4   spot ipk lit_photodiode index=4
xpd5   pd5   spot ipk lit_photodiode index=5
xpd6   pd6   spot ipk lit_photodiode index=6
xpd7   pd7   spot ipk lit_photodiode index=7
xpd8   pd8   spot ipk lit_photodiode index=8
xpd9   pd9   spot ipk lit_photodiode index=9
xpd10  pd10  spot ipk lit_photodiode index=10
xpd11  pd11  spot ipk lit_photodiode index=11
xpd12  pd12  spot ipk lit_photodiode index=12
xpd13  pd13  spot ipk lit_photodiode index=13
xpd14  pd14  spot ipk lit_photodiode index=14
xpd15  pd15  spot ipk lit_photodiode index=15
xpdark pdark covered_photodiode

* ---------------------------------------------------------------------------
* Bias and calibration
* ---------------------------------------------------------------------------
xbias  ibias pdark vcas vdark vsink vth vdac vdd 0 bias_gen
xdac   code0 code1 code2 code3 vdac vdark sum vres vdd 0 cal_dac

* ---------------------------------------------------------------------------
* Ring as in ring_core, probe in cell 8
* ---------------------------------------------------------------------------
xdummy0  vdd 0 0 0 vdd vdummy0 vdummy0 vcas vdark vsink vres vdd 0 ring_cell
xdummy1  vdd 0 0 0 vdd vdummy1 vdummy1 vcas vdark vsink vres vdd 0 ring_cell

xcell0   pd0  c0  c1  out0  sum v0  v0  vcas vdark vsink vres vdd 0 ring_cell
xcell1   pd1  c1  c2  out1  sum v1  v1  vcas vdark vsink vres vdd 0 ring_cell
xcell2   pd2  c2  c3  out2  sum v2  v2  vcas vdark vsink vres vdd 0 ring_cell
xcell3   pd3  c3  c4  out3  sum v3  v3  vcas vdark vsink vres vdd 0 ring_cell
xcell4   pd4  c4  c5  out4  sum v4  v4  vcas vdark vsink vres vdd 0 ring_cell
xcell5   pd5  c5  c6  out5  sum v5  v5  vcas vdark vsink vres vdd 0 ring_cell
xcell6   pd6  c6  c7  out6  sum v6  v6  vcas vdark vsink vres vdd 0 ring_cell
xcell7   pd7  c7  c8  out7  sum v7  v7  vcas vdark vsink vres vdd 0 ring_cell
xcell8   pd8  c8  c9  out8  sum v8  fg8 vcas vdark vsink vres vdd 0 ring_cell
xcell9   pd9  c9  c10 out9  sum v9  v9  vcas vdark vsink vres vdd 0 ring_cell
xcell10  pd10 c10 c11 out10 sum v10 v10 vcas vdark vsink vres vdd 0 ring_cell
xcell11  pd11 c11 c12 out11 sum v11 v11 vcas vdark vsink vres vdd 0 ring_cell
xcell12  pd12 c12 c13 out12 sum v12 v12 vcas vdark vsink vres vdd 0 ring_cell
xcell13  pd13 c13 c14 out13 sum v13 v13 vcas vdark vsink vres vdd 0 ring_cell
xcell14  pd14 c14 c15 out14 sum v14 v14 vcas vdark vsink vres vdd 0 ring_cell
xcell15  pd15 c15 c0  out15 sum v15 v15 vcas vdark vsink vres vdd 0 ring_cell

* ---------------------------------------------------------------------------
* Comparators
* ---------------------------------------------------------------------------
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

* ---------------------------------------------------------------------------
* Wiring
* ---------------------------------------------------------------------------
* bench/loop/run.py writes one capacitor to ground on each named net, the
* net's total in the extraction of the drawn channel that signoff hands the
* bench, coupling capacitors counted on both nets.
.include loop_wiring.spice

.control
save v(sum) v(xdac.srep) v(v8) v(fg8) i(vprobe)
foreach light 1000 10
  alter vipk dc = $light
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let bit0 = $code % 2
    let bit1 = floor($code/2) % 2
    let bit2 = floor($code/4) % 2
    let bit3 = floor($code/8) % 2
    alter vcode0 dc = bit0*supply
    alter vcode1 dc = bit1*supply
    alter vcode2 dc = bit2*supply
    alter vcode3 dc = bit3*supply
    echo light $light pA code $code

    * level follower, off at code 0 because its tail follows the DAC
    if $code > 0
      alter @ifollow[acmag] = 1p
      ac dec 20 1 1g
      let gain = v(xdac.srep)/v(sum)
      let loop_gain = gain/(1 - gain)
      let loop_db = db(loop_gain)
      let loop_deg = 180/pi*cph(loop_gain)
      meas ac follower_crossover_hz when loop_db=0
      meas ac crossover_deg find loop_deg when loop_db=0
      let phase_margin_deg = 180 + crossover_deg
      print follower_crossover_hz phase_margin_deg
      alter @ifollow[acmag] = 0
    end

    * winning cell, voltage injection
    alter @vprobe[acmag]  = 1m
    ac dec 20 1 1g
    let voltage_gain = -v(v8)/v(fg8)
    set voltage_plot = $curplot

    * winning cell, current injection
    alter @vprobe[acmag]  = 0
    alter @iinject[acmag] = 1p
    ac dec 20 1 1g
    let current_gain = 1p/i(vprobe) - 1
    let tv = {$voltage_plot}.voltage_gain
    let loop_gain = (tv*current_gain - 1)/(tv + current_gain + 2)
    let loop_db = db(loop_gain)
    let loop_deg = 180/pi*cph(loop_gain)
    meas ac winner_crossover_hz when loop_db=0
    meas ac crossover_deg find loop_deg when loop_db=0
    let phase_margin_deg = 180 + crossover_deg
    print winner_crossover_hz phase_margin_deg
    alter @iinject[acmag] = 0
  end
end
.endc
.end
