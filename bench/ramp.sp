ramp: calibration after the supply comes up from zero
* ============================================================================
* ramp.sp  Calibration after the supply comes up from zero
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/speckcentroid.spice
.include photodiode.spice
.include harness.spice
.include logic.spice

* ---------------------------------------------------------------------------
* Supply from zero
* ---------------------------------------------------------------------------
* Every node starts at 0 V and follows the supply's 100 us ramp, so the
* covered photodiode, vdark and the photodiode nodes come up as they would
* on a chip, and the reset is released 0.4 ms after the supply is up.
vsup   vdd   0  pwl(0 0 {tramp} {vdd})

* ---------------------------------------------------------------------------
* Bias from the supply
* ---------------------------------------------------------------------------
* The harness's ideal 50 nA source is set to zero in the control block,
* because at vdd = 0 it would still force its current into ibias and hold
* that node a diode drop above the supply. A self-cascode PMOS mirror from
* vdd feeds ibias instead (50.0 nA at full supply at every corner, with the
* harness's 1 GOhm still beside it). Its reference is a 50 nA sink that
* needs about 0.1 V of headroom, like an NMOS sink in saturation, so both
* come up with the supply and ibias never rises above vdd.
bref    pref   0      i = 50n*(1 - exp(-max(v(pref), 0)/26m))
xmrefb  rmid   pref   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4 m=10
+ ad=0.5 as=0.5 pd=3 ps=3
xmreft  pref   pref   rmid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1 m=10
+ ad=2 as=2 pd=9 ps=9
xmoutb  omid   pref   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4 m=10
+ ad=0.5 as=0.5 pd=3 ps=3
xmoutt  ibias  pref   omid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1 m=10
+ ad=2 as=2 pd=9 ps=9

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
* The clock runs 10 ms past the 40-cycle limit to show that code and done
* hold once the search is over.
.param vdd=1.8
.param tramp=100u tlight=0.3m
.param treset=0.5m clock_pulses=145
.param tstop=15m
.csparam tstop={tstop}

* ---------------------------------------------------------------------------
* Reference beam at 1 nA, on from tlight
* ---------------------------------------------------------------------------
* The beam comes on 0.2 ms after the supply is up, or with the supply when
* tlight is 0.
.param reference=8.0
vspot  spot  0  {reference}
.param ion={tlight > 0 ? 0 : 1000} ton={max(tlight, 1u)}
vipk   ipk   0  pwl(0 {ion} {ton} {ion} {ton+10u} 1000)
vtend  tend  0  {tstop*1e3}

* ---------------------------------------------------------------------------
* Photodiodes at power-up
* ---------------------------------------------------------------------------
* The photodiode nodes start at 0 V, as when the beam and the supply are
* switched on together. A beam that is on long before the supply would
* leave the lit nodes at their open-circuit voltage, 0.297 V of forward bias
* at 0 C and 1 nA. ngspice 45 finds a step in the charge of the kit's
* photodiode junction at 0.290 V of forward bias at 0 C, and a lit node
* that has to come back across it stops the run (design notes, section 3.7).
.ic v(pd0)=0 v(pd1)=0 v(pd2)=0 v(pd3)=0 v(pd4)=0 v(pd5)=0 v(pd6)=0 v(pd7)=0
+ v(pd8)=0 v(pd9)=0 v(pd10)=0 v(pd11)=0 v(pd12)=0 v(pd13)=0 v(pd14)=0
+ v(pd15)=0

.control
alter ibench dc=0
save v(vdd) v(tend) v(rst_n) v(clk) v(done) v(spot) v(ipk) v(win0) v(win1)
+ v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8) v(win9) v(win10)
+ v(win11) v(win12) v(win13) v(win14) v(win15) i(vsup) v(code0) v(code1)
+ v(code2) v(code3)
tran 10u $&tstop 0 20u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(tend) v(rst_n) v(clk) v(done) v(spot) v(ipk)
+ v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8)
+ v(win9) v(win10) v(win11) v(win12) v(win13) v(win14) v(win15) i(vsup)
+ v(code0) v(code1) v(code2) v(code3)
.endc
.end
