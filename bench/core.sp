core: ring core alone, one spot at a fixed code
* ============================================================================
* core.sp  Ring core alone, one spot at a fixed code
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/ring_core.spice
.include ../design/ccomp.spice
.include ../design/cal_dac.spice
.include ../design/bias_gen.spice
.include photodiode.spice

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
* The code stands in for the one that the power-up search would apply. It
* follows the DAC's range and must move with it: 6 is the final code at tt
* (the search finds 12, and the codesweep bench gives the window 1 to 12).
.param code=6
.param vdd=1.8
.param spot=7.4 ipeak=100p
.param tstop=3m
.csparam vdd={vdd}
.csparam tstop={tstop}

* ---------------------------------------------------------------------------
* Supply and bias current, 50 nA with 1 GOhm of source resistance
* ---------------------------------------------------------------------------
vsup     vdd   0      {vdd}
ibench   vdd   ibias  50n
rbench   vdd   ibias  1g

* ---------------------------------------------------------------------------
* Code through 1 kOhm
* ---------------------------------------------------------------------------
vbit0  code_src0  0  {vdd*(code - 2*floor(code/2))}
vbit1  code_src1  0  {vdd*(floor(code/2) - 2*floor(code/4))}
vbit2  code_src2  0  {vdd*(floor(code/4) - 2*floor(code/8))}
vbit3  code_src3  0  {vdd*(floor(code/8) - 2*floor(code/16))}
rcode0 code_src0  code0  1k
rcode1 code_src1  code1  1k
rcode2 code_src2  code2  1k
rcode3 code_src3  code3  1k

* ---------------------------------------------------------------------------
* Spot and photodiodes
* ---------------------------------------------------------------------------
vspot  spot  0  {spot}
vipk   ipk   0  {ipeak*1e12}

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
* Core with its bias, DAC and comparators
* ---------------------------------------------------------------------------
xbias  ibias pdark vcas vdark vsink vth vdac vdd 0 bias_gen
xdac   code0 code1 code2 code3 vdac vdark sum vres vdd 0 cal_dac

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

* ---------------------------------------------------------------------------
* Winners at the end of the run
* ---------------------------------------------------------------------------
* The run starts from the operating point with the spot on. It ends when the
* winner set has held for its last third, else winners is printed as -1.
.control
save v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7)
+ v(win8) v(win9) v(win10) v(win11) v(win12) v(win13) v(win14) v(win15)
tran 10u $&tstop 0 20u
let settled = time ge 2*$&tstop/3
let last = length(time) - 1
let winners = 0
let changes = 0
let half = $&vdd/2
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit = v(win$k) gt half
  let winners = winners + bit[last]
  let changes = changes + vecmax(settled*abs(bit - bit[last]))
end
if changes gt 0
  let winners = -1
end
print winners changes
.endc
.end
