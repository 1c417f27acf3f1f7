position: spot positions across the array
* ============================================================================
* position.sp  Spot positions across the array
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
* Sub-pixel steps get a short hold. The jumps to 7.0, 13.0 and 2.0 px get
* the recovery time, because pixels that held the light decay as C*n*UT/t,
* and unlit pixels, which carry only their dark residual, must first come
* down by n*UT*ln(I/residual) (10.4 ms for the jump to 2.0 px at ss_cold and
* 100 pA). At 30 pA a side cell of the 7.25 px hold settled 8.7 ms after its
* step, 15 us before the last quarter of an 11.7 ms hold, so the sub-pixel
* holds last 6 ms + 0.3 nA/ipeak ms.
.param vdd=1.8
.param ipeak=100p
.param reference=8.0
.param treset=0.5m clock_pulses=46
.param tmeas=5m
.param trecover={8m + 1.2n/ipeak*1m}
.param thold={6m + 0.3n/ipeak*1m}
.param t1={tmeas + trecover}
.param t2={t1 + thold}
.param t3={t2 + thold}
.param t4={t3 + thold}
.param t5={t4 + thold}
.param t6={t5 + trecover}
.param tstop={t6 + trecover}
.csparam tstop={tstop}

* ---------------------------------------------------------------------------
* Spot: reference beam, then 7.0, 7.25, 7.4, 7.5, 7.75, 13.0 and 2.0 px
* ---------------------------------------------------------------------------
vspot  spot  0  pwl(0 {reference} {tmeas} {reference} {tmeas+10u} 7.0 {t1} 7.0 {t1+10u} 7.25
+ {t2} 7.25 {t2+10u} 7.4 {t3} 7.4 {t3+10u} 7.5 {t4} 7.5 {t4+10u} 7.75
+ {t5} 7.75 {t5+10u} 13.0 {t6} 13.0 {t6+10u} 2.0)
vipk   ipk   0  pwl(0 1000 {tmeas} 1000 {tmeas+10u} {ipeak*1e12})
vtend  tend  0  {tstop*1e3}

.control
save v(vdd) v(tend) v(rst_n) v(clk) v(done) v(spot) v(ipk) v(win0) v(win1)
+ v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8) v(win9) v(win10)
+ v(win11) v(win12) v(win13) v(win14) v(win15) i(vsup)
tran 10u $&tstop 0 100u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(tend) v(rst_n) v(clk) v(done) v(spot) v(ipk)
+ v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8)
+ v(win9) v(win10) v(win11) v(win12) v(win13) v(win14) v(win15) i(vsup)
.endc
.end
