xy_position: spot positions over the subaperture
* ============================================================================
* xy_position.sp  Spot positions over the subaperture
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/speckcentroid_xy.spice
.include ../pixel_array.spice
.include harness.spice
.include logic.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
vsup   vdd   0  {vdd}

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
* The first hold covers the recovery from the 1 nA reference. Every later
* step is a jump across the subaperture at the same peak, so the lines that
* held the spot decay as C*n*UT/t while the new ones charge. At 10 pA the
* last winner change of a jump came 17 ms after it, so those holds last
* 6 ms + 0.3 nA/ipeak ms (36 ms at 10 pA), with a last quarter in which the
* winners must not move. No read is made: the rows judge the winner pins.
.param vdd=1.8
.param ipeak=100p
.param reference_x=7.5 reference_y=8.0
.param treset=0.5m clock_pulses=46
.param tmeas=5m
.param trecover={8m + 1.2n/ipeak*1m}
.param tjump={6m + 0.3n/ipeak*1m}
.param t1={tmeas + trecover}
.param t2={t1 + tjump}
.param t3={t2 + tjump}
.param t4={t3 + tjump}
.param t5={t4 + tjump}
.param t6={t5 + tjump}
.param tstop={t6 + tjump}
* The read bursts are set past the run's end, so sclk stays idle.
.param tread_first=1 tread_last=1
.csparam tstop={tstop}

* ---------------------------------------------------------------------------
* Spot: reference beam, then seven points
* ---------------------------------------------------------------------------
* (7.25, 7.75), (10.3, 4.6), (13, 2), (13, 13), (5.5, 11.2), (2, 13), (2, 2):
* the four corners of the usable range, off-diagonal and sub-pixel points.
vspot_x  spot_x  0  pwl(0 {reference_x} {tmeas} {reference_x} {tmeas+10u} 7.25
+ {t1} 7.25 {t1+10u} 10.3 {t2} 10.3 {t2+10u} 13.0 {t3} 13.0 {t3+10u} 13.0
+ {t4} 13.0 {t4+10u} 5.5 {t5} 5.5 {t5+10u} 2.0 {t6} 2.0 {t6+10u} 2.0)
vspot_y  spot_y  0  pwl(0 {reference_y} {tmeas} {reference_y} {tmeas+10u} 7.75
+ {t1} 7.75 {t1+10u} 4.6 {t2} 4.6 {t2+10u} 2.0 {t3} 2.0 {t3+10u} 13.0
+ {t4} 13.0 {t4+10u} 11.2 {t5} 11.2 {t5+10u} 13.0 {t6} 13.0 {t6+10u} 2.0)
vipk     ipk     0  pwl(0 1000 {tmeas} 1000 {tmeas+10u} {ipeak*1e12})
vtend    tend    0  {tstop*1e3}

* ---------------------------------------------------------------------------
* Power-up
* ---------------------------------------------------------------------------
* Every line starts discharged and vdark starts at vdd, as in the channel's
* benches.
.ic v(x0)=0 v(x1)=0 v(x2)=0 v(x3)=0 v(x4)=0 v(x5)=0 v(x6)=0 v(x7)=0 v(x8)=0
+ v(x9)=0 v(x10)=0 v(x11)=0 v(x12)=0 v(x13)=0 v(x14)=0 v(x15)=0 v(y0)=0
+ v(y1)=0 v(y2)=0 v(y3)=0 v(y4)=0 v(y5)=0 v(y6)=0 v(y7)=0 v(y8)=0 v(y9)=0
+ v(y10)=0 v(y11)=0 v(y12)=0 v(y13)=0 v(y14)=0 v(y15)=0 v(pdark)=0
+ v(xdut.vdark)={vdd}

.control
save v(xdut.vdark)
save v(vdd) v(tend) v(rst_n) v(clk) v(done) v(done_x) v(done_y) v(spot_x)
+ v(spot_y) v(ipk) v(win_x0) v(win_x1) v(win_x2) v(win_x3) v(win_x4) v(win_x5)
+ v(win_x6) v(win_x7) v(win_x8) v(win_x9) v(win_x10) v(win_x11) v(win_x12)
+ v(win_x13) v(win_x14) v(win_x15) v(win_y0) v(win_y1) v(win_y2) v(win_y3)
+ v(win_y4) v(win_y5) v(win_y6) v(win_y7) v(win_y8) v(win_y9) v(win_y10)
+ v(win_y11) v(win_y12) v(win_y13) v(win_y14) v(win_y15) i(vsup) v(code_x0)
+ v(code_x1) v(code_x2) v(code_x3) v(code_y0) v(code_y1) v(code_y2) v(code_y3)
+
tran 10u $&tstop 0 100u
* ngspice ignores an .ic on a missing node, so the run reads it back
let vdark_start = v(xdut.vdark)[0]
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(tend) v(rst_n) v(clk) v(done) v(done_x) v(done_y) v(spot_x)
+ v(spot_y) v(ipk) v(win_x0) v(win_x1) v(win_x2) v(win_x3) v(win_x4) v(win_x5)
+ v(win_x6) v(win_x7) v(win_x8) v(win_x9) v(win_x10) v(win_x11) v(win_x12)
+ v(win_x13) v(win_x14) v(win_x15) v(win_y0) v(win_y1) v(win_y2) v(win_y3)
+ v(win_y4) v(win_y5) v(win_y6) v(win_y7) v(win_y8) v(win_y9) v(win_y10)
+ v(win_y11) v(win_y12) v(win_y13) v(win_y14) v(win_y15) i(vsup) v(code_x0)
+ v(code_x1) v(code_x2) v(code_x3) v(code_y0) v(code_y1) v(code_y2) v(code_y3)
+
.endc
.end
