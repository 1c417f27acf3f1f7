settle: one-pixel spot step both ways
* ============================================================================
* settle.sp  One-pixel spot step both ways
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/speckcentroid.spice
.include photodiode.spice
.include harness.spice
.include logic.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* The run starts from the operating point at full supply (the ramp bench
* shows the supply coming up).
vsup   vdd   0  {vdd}

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
* The first hold covers the recovery after calibration. Each step hold is
* long enough for the settling budget at 10 pA (13 ms) with a settled
* last quarter.
.param vdd=1.8
.param ipeak=100p
.param reference=8.0
.param treset=0.5m clock_pulses=46
.param tmeas=5m
.param trecover={8m + 1.2n/ipeak*1m}
.param thold={4m + 0.23n/ipeak*1m}
.param tup={tmeas + trecover}
.param tdown={tup + thold}
.param tstop={tdown + thold}
.csparam tstop={tstop}

* ---------------------------------------------------------------------------
* Spot: reference beam, 7.0 px, 8.0 px, 7.0 px
* ---------------------------------------------------------------------------
vspot  spot  0  pwl(0 {reference} {tmeas} {reference} {tmeas+10u} 7.0 {tup} 7.0 {tup+10u} 8.0
+ {tdown} 8.0 {tdown+10u} 7.0)
vipk   ipk   0  pwl(0 1000 {tmeas} 1000 {tmeas+10u} {ipeak*1e12})
vtend  tend  0  {tstop*1e3}

.control
save v(vdd) v(tend) v(rst_n) v(clk) v(done) v(spot) v(ipk) v(win0) v(win1)
+ v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8) v(win9) v(win10)
+ v(win11) v(win12) v(win13) v(win14) v(win15) i(vsup)
tran 10u $&tstop 0 20u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(tend) v(rst_n) v(clk) v(done) v(spot) v(ipk)
+ v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8)
+ v(win9) v(win10) v(win11) v(win12) v(win13) v(win14) v(win15) i(vsup)
.endc
.end
