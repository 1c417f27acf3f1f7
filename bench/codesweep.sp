codesweep: winner count against the DAC code
* ============================================================================
* codesweep.sp  Winner count against the DAC code
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/speckcentroid.spice
.include photodiode.spice
.include harness.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
* The run starts from the operating point at full supply (the ramp bench
* shows the supply coming up).
vsup   vdd   0  {vdd}

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
* The reference beam comes on at tlight and the code steps from 0 to 15,
* thold each, from tsweep. The logic is left out, so rst_n and done are
* bench markers that open the sweep, and the code comes from the bench
* through 1 kOhm. Code 0 is held 2 ms longer for the photodiodes to charge.
* Under mismatch the winners at codes 0 and 1 still moved 1.7 ms after
* the step, so each code is held 3 ms.
.param vdd=1.8
.param reference=8.0
.param tlight=0.6m tsweep=2.6m thold=3m
.param tstop={tsweep + 16*thold}
.csparam tstop={tstop}

* ---------------------------------------------------------------------------
* Reference beam and markers
* ---------------------------------------------------------------------------
vspot  spot   0  {reference}
vipk   ipk    0  pwl(0 0 {tlight-10u} 0 {tlight} 1000)
vtend  tend   0  {tstop*1e3}
vrst   rst_n  0  pwl(0 0 0.5m 0 {0.5m+1u} {vdd})
vdone  done   0  pwl(0 0 {tlight-60u} 0 {tlight-50u} {vdd})
vclk   clk    0  0

* ---------------------------------------------------------------------------
* Code, one step every thold, 100 ns edges
* ---------------------------------------------------------------------------
* bit k toggles every 2^k holds, as a pulse of period 2^(k+1) holds
vbit0  code_src0  0  pulse(0 {vdd} {tsweep+1*thold} 100n 100n {1*thold-100n} {2*thold})
vbit1  code_src1  0  pulse(0 {vdd} {tsweep+2*thold} 100n 100n {2*thold-100n} {4*thold})
vbit2  code_src2  0  pulse(0 {vdd} {tsweep+4*thold} 100n 100n {4*thold-100n} {8*thold})
vbit3  code_src3  0  pulse(0 {vdd} {tsweep+8*thold} 100n 100n {8*thold-100n} {16*thold})
rcode0 code_src0  code0  1k
rcode1 code_src1  code1  1k
rcode2 code_src2  code2  1k
rcode3 code_src3  code3  1k
bcode  code   0  v = (v(code_src0) + 2*v(code_src1) + 4*v(code_src2) + 8*v(code_src3))/{vdd}

.control
save v(vdd) v(tend) v(rst_n) v(clk) v(done) v(spot) v(ipk) v(code) v(win0)
+ v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7) v(win8) v(win9)
+ v(win10) v(win11) v(win12) v(win13) v(win14) v(win15) i(vsup)
tran 10u $&tstop 0 20u
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vdd) v(tend) v(rst_n) v(clk) v(done) v(spot) v(ipk)
+ v(code) v(win0) v(win1) v(win2) v(win3) v(win4) v(win5) v(win6) v(win7)
+ v(win8) v(win9) v(win10) v(win11) v(win12) v(win13) v(win14) v(win15)
+ i(vsup)
.endc
.end
