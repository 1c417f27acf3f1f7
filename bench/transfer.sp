transfer: spot stepped across one pixel after power-up calibration
* ============================================================================
* transfer.sp  Spot stepped across one pixel after calibration
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/speckcentroid.spice
.include photodiode.spice
.include harness.spice
.include clock.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* The run starts from the operating point at full supply (the ramp bench
* shows the supply coming up).
vsup   vdd   0  {vdd}

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
* The reference beam goes off at tmeas and the spot steps up from first
* in steps of step px, 25 positions. The stepper sets each hold's length
* from the winners and stops the run after the last one, so tlimit only
* bounds a run whose stepper never finishes. Times are written with 12
* digits, because steps of a few ns late in a run of 100 ms print equal
* with the default 8.
.param vdd=1.8
.param ipeak=100p
.param reference=7.5
.param first=6.9 step=0.05
.param treset=0.5m clock_pulses=46
.param tmeas=5m
.param tlimit=800m
.csparam tlimit={tlimit}

* ---------------------------------------------------------------------------
* Spot: reference beam at 1 nA, then the staircase
* ---------------------------------------------------------------------------
vgate  gate  0  pwl(0 0 {tmeas} 0 {tmeas+10u} {vdd})
bspot  spot  0  v = {reference} + (v(gate)/{vdd})*({first} - {reference}
+ + {step}*(v(step0) + 2*v(step1) + 4*v(step2) + 8*v(step3) + 16*v(step4))/{vdd})
vipk   ipk   0  pwl(0 1000 {tmeas} 1000 {tmeas+10u} {ipeak*1e12})

* ---------------------------------------------------------------------------
* Calibration logic and stepper in one library, 2 kHz stepper clock
* ---------------------------------------------------------------------------
vsclk    sclk_src  0  pulse(0 {vdd} {tmeas} 1u 1u 249u 500u)
rsclk    sclk_src  sclk  1k
.model transfer_logic d_cosim simulation="$ROOT/build/transfer_cosim.so"

abridge_step [gate sclk] [gate_d sclk_d] to_logic
acal [gate_d sclk_d rst_d clk_d w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3
+ w2 w1 w0] [finished_d s4 s3 s2 s1 s0 done_d c3 c2 c1 c0] transfer_logic
abridge_out [finished_d s4 s3 s2 s1 s0 done_d c3 c2 c1 c0] [finished step4
+ step3 step2 step1 step0 done code_src3 code_src2 code_src1 code_src0]
+ to_analog
rcode0   code_src0  code0  1k
rcode1   code_src1  code1  1k
rcode2   code_src2  code2  1k
rcode3   code_src3  code3  1k

* ---------------------------------------------------------------------------
* Power-up
* ---------------------------------------------------------------------------
* As in the typ bench: photodiode nodes discharged, vdark at the supply.
.ic v(pd0)=0 v(pd1)=0 v(pd2)=0 v(pd3)=0 v(pd4)=0 v(pd5)=0 v(pd6)=0 v(pd7)=0
+ v(pd8)=0 v(pd9)=0 v(pd10)=0 v(pd11)=0 v(pd12)=0 v(pd13)=0 v(pd14)=0
+ v(pd15)=0 v(pdark)=0 v(xdut.vdark)={vdd}

.control
save v(xdut.vdark)
save v(vdd) v(finished) v(rst_n) v(clk) v(done) v(spot) v(ipk) v(win0)
+ v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8) v(win9)
+ v(win10) v(win11) v(win12) v(win13) v(win14) v(win15) i(vsup) v(code0)
+ v(code1) v(code2) v(code3)
stop when v(finished) > 0.9
tran 10u $&tlimit 0 100u
* ngspice ignores an .ic on a missing node with a warning, so the run
* reads the initialised node back and fails when the netlist lacks it
let vdark_start = v(xdut.vdark)[0]
set numdgt=12
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(finished) v(rst_n) v(clk) v(done) v(spot) v(ipk)
+ v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8)
+ v(win9) v(win10) v(win11) v(win12) v(win13) v(win14) v(win15) i(vsup)
+ v(code0) v(code1) v(code2) v(code3)
.endc
.end
