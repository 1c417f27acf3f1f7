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
* With the beam on while the supply is below about 0.25 V, the lit
* photodiodes go into forward bias and ngspice stops advancing at ss_cold,
* so the beam comes on once the supply is up unless tlight is 0.
.param reference=8.0
vspot  spot  0  {reference}
.param ion={tlight > 0 ? 0 : 1000} ton={max(tlight, 1u)}
vipk   ipk   0  pwl(0 {ion} {ton} {ion} {ton+10u} 1000)
vtend  tend  0  {tstop*1e3}

.control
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
