typ: one spot after power-up calibration
* ============================================================================
* typ.sp  One spot after power-up calibration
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
.param vdd=1.8
.param spot=7.4 ipeak=100p
.param treset=0.5m clock_pulses=46
* The reference beam goes off at tmeas, 0.5 ms after the 40-cycle limit.
* The hold covers the recovery after calibration and a last quarter in which
* the winners must not move. The unlit pixels decay as C*n*UT/t towards their
* small dark residual, and at 10 pA their tail still moves the level after
* 60 ms, so a 10 pA hold lasts 140 ms. At 70 C under mismatch an edge cell
* of the drawn channel was seen to change 20 ms after a 100 pA spot
* appeared, so that hold lasts 32 ms.
.param tmeas=5m
.param thold={20m + 1.2n/ipeak*1m}
.param tstop={tmeas + thold}
.csparam tstop={tstop}

* ---------------------------------------------------------------------------
* Spot: reference beam at 1 nA, then the spot under test
* ---------------------------------------------------------------------------
* The reference lands between two pixels by default, the harder case for the
* search, so every mismatch row judges it.
.param reference=7.5
vspot  spot  0  pwl(0 {reference} {tmeas} {reference} {tmeas+10u} {spot})
vipk   ipk   0  pwl(0 1000 {tmeas} 1000 {tmeas+10u} {ipeak*1e12})
vtend  tend  0  {tstop*1e3}

* ---------------------------------------------------------------------------
* Power-up
* ---------------------------------------------------------------------------
* Every photodiode node starts discharged, as after the supply comes up. The
* operating point holds them at 0 V and the transient releases them at t = 0.
* vdark starts at vdd, where a supply ramp leaves it (the dark copies off).
* Held low by a discharged covered photodiode at full supply, it would turn
* every copy fully on and drive the unlit photodiode nodes to 1.5 V.
.ic v(pd0)=0 v(pd1)=0 v(pd2)=0 v(pd3)=0 v(pd4)=0 v(pd5)=0 v(pd6)=0 v(pd7)=0
+ v(pd8)=0 v(pd9)=0 v(pd10)=0 v(pd11)=0 v(pd12)=0 v(pd13)=0 v(pd14)=0
+ v(pd15)=0 v(pdark)=0 v(xdut.vdark)={vdd}

.control
save v(xdut.vdark)
save v(vdd) v(tend) v(rst_n) v(clk) v(done) v(spot) v(ipk) v(win0) v(win1)
+ v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8) v(win9) v(win10)
+ v(win11) v(win12) v(win13) v(win14) v(win15) i(vsup) v(code0) v(code1)
+ v(code2) v(code3)
tran 10u $&tstop 0 100u
* ngspice ignores an .ic on a missing node with a warning, so the run
* reads the initialised node back and fails when the netlist lacks it
let vdark_start = v(xdut.vdark)[0]
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(tend) v(rst_n) v(clk) v(done) v(spot) v(ipk)
+ v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8)
+ v(win9) v(win10) v(win11) v(win12) v(win13) v(win14) v(win15) i(vsup)
+ v(code0) v(code1) v(code2) v(code3)
.endc
.end
