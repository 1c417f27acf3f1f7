* ============================================================================
* cal_dac.spice  Level follower, 4-bit current DAC and replica
* ============================================================================
* Junction areas: every diffusion is 0.5 um long beyond the gate (as, ad = 0.5*w,
* ps, pd = 2*w + 1), the single-finger form of a contacted end.

.subckt cal_dac code0 code1 code2 code3 vdac vdark sum vres vdd vss

* ---------------------------------------------------------------------------
* Level diode on the sum
* ---------------------------------------------------------------------------
* Three sense-sized diodes: the sum of a spot of FWHM 3 px is about 3.2
* times its peak, so the level sits near the winning cell's c.
xml1   sum   sum   vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3
xml2   sum   sum   vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3
xml3   sum   sum   vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* Dark residual off the sum
* ---------------------------------------------------------------------------
* Each pixel's dark copy aims about 6% low, so the sum carries about 16 x 6%
* of the dark current. At 70 C that is 134 pA against 320 pA for a 100 pA
* spot, and the level then tracked the light only 0.85 times. One more
* pixel-sized copy (94% of the dark current) is mirrored off the sum.
xmsd    sdm    vdark  vdd   vdd  sky130_fd_pr__pfet_01v8  w=4 l=10
+ ad=2 as=2 pd=9 ps=9
xmsdt   sdn    vdark  sdm   vdd  sky130_fd_pr__pfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3
* 1:1 nfet mirror, W*L = 4 um2 each, a few percent of 150 pA
xmsdd   sdn    sdn    vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmsds   sum    sdn    vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* PMOS unit bias
* ---------------------------------------------------------------------------
xmbn   vpu   vdac  vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
* W/L = 1/4 unit, 5 nA, shared by the DAC and the follower tail
xmbp   vpu   vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* Level follower
* ---------------------------------------------------------------------------
* The tail is switched with the DAC at half its current, and the sink
* mirror gives four times the output branch. The pair then sits balanced
* at every code, and every pole of the loop scales with the code.
* PMOS pair, which works with the level near ground, W*L = 32 um2 for about
* 1.3 mV of offset (one sigma)
xmi1   dn    srep  tail  vdd  sky130_fd_pr__pfet_01v8  w=8 l=4
+ ad=4 as=4 pd=17 ps=17
xmi2   fg    sum   tail  vdd  sky130_fd_pr__pfet_01v8  w=8 l=4
+ ad=4 as=4 pd=17 ps=17
* diode loads, equal so that both input drains sit alike
xml4   dn    dn    vss   vss  sky130_fd_pr__nfet_01v8  w=2 l=4
+ ad=1 as=1 pd=5 ps=5
xml5   fg    fg    vss   vss  sky130_fd_pr__nfet_01v8  w=2 l=4
+ ad=1 as=1 pd=5 ps=5
* follower sink, four copies of the output diode, up to 75 nA, L = 4 for
* the output resistance that sets the loop's DC gain
xmfs1  srep  fg    vss   vss  sky130_fd_pr__nfet_01v8  w=2 l=4
+ ad=1 as=1 pd=5 ps=5
xmfs2  srep  fg    vss   vss  sky130_fd_pr__nfet_01v8  w=2 l=4
+ ad=1 as=1 pd=5 ps=5
xmfs3  srep  fg    vss   vss  sky130_fd_pr__nfet_01v8  w=2 l=4
+ ad=1 as=1 pd=5 ps=5
xmfs4  srep  fg    vss   vss  sky130_fd_pr__nfet_01v8  w=2 l=4
+ ad=1 as=1 pd=5 ps=5

* ---------------------------------------------------------------------------
* Replica of the active resistor
* ---------------------------------------------------------------------------
* Eight copies of the ring's W/L = 1/1 resistor in series, so that the
* ring's conductance is 8 Idac/UT and the ratio holds across process. A
* single narrow or long device sits in another model bin and drifts against
* the ring. With this ratio the 1 nA reference spot gives three winners
* from code 1 to code 10, 11 or 12 (ff_hot, tt, ss_cold).
xmrep0  vres  vres  rs1   vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xmrep1  rs1   vres  rs2   vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xmrep2  rs2   vres  rs3   vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xmrep3  rs3   vres  rs4   vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xmrep4  rs4   vres  rs5   vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xmrep5  rs5   vres  rs6   vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xmrep6  rs6   vres  rs7   vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xmrep7  rs7   vres  srep  vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
* dominant pole of the follower loop, with the ring's 16 gates
xmcc   vss   vres  vss   vss  sky130_fd_pr__nfet_01v8  w=5 l=5
+ ad=2.5 as=2.5 pd=11 ps=11

* ---------------------------------------------------------------------------
* Gate drivers
* ---------------------------------------------------------------------------
* minimum width and L = 1 for little leakage, idle after the search
xdrv0p sw0   code0 vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xdrv0n sw0   code0 vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xdrv1p sw1   code1 vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xdrv1n sw1   code1 vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xdrv2p sw2   code2 vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xdrv2n sw2   code2 vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xdrv3p sw3   code3 vdd   vdd  sky130_fd_pr__pfet_01v8  w=0.42 l=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
xdrv3n sw3   code3 vss   vss  sky130_fd_pr__nfet_01v8  w=0.42 l=1
+ ad=0.21 as=0.21 pd=1.84 ps=1.84

* ---------------------------------------------------------------------------
* Binary-weighted sources
* ---------------------------------------------------------------------------
* unit pfet W/L = 1/4 as the bias diode, 5 nA each, into the replica. The
* switch is on when its code bit is high, and its width follows the bit's
* weight so that every switch drops the same few millivolts.
xs0    vres  sw0   u0    vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.5
+ ad=0.5 as=0.5 pd=3 ps=3
xu0a   u0    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xs1    vres  sw1   u1    vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.5
+ ad=1 as=1 pd=5 ps=5
xu1a   u1    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xu1b   u1    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xs2    vres  sw2   u2    vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.5
+ ad=2 as=2 pd=9 ps=9
xu2a   u2    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xu2b   u2    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xu2c   u2    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xu2d   u2    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xs3    vres  sw3   u3    vdd  sky130_fd_pr__pfet_01v8  w=8 l=0.5
+ ad=4 as=4 pd=17 ps=17
xu3a   u3    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xu3b   u3    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xu3c   u3    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xu3d   u3    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xu3e   u3    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xu3f   u3    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xu3g   u3    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xu3h   u3    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* Follower tail, half the DAC current
* ---------------------------------------------------------------------------
* bit 0 takes one unit at twice the length for half a unit
xt0    tail  sw0   v0    vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.5
+ ad=0.5 as=0.5 pd=3 ps=3
xv0a   v0    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=8
+ ad=0.5 as=0.5 pd=3 ps=3
xt1    tail  sw1   v1    vdd  sky130_fd_pr__pfet_01v8  w=1 l=0.5
+ ad=0.5 as=0.5 pd=3 ps=3
xv1a   v1    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xt2    tail  sw2   v2    vdd  sky130_fd_pr__pfet_01v8  w=2 l=0.5
+ ad=1 as=1 pd=5 ps=5
xv2a   v2    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xv2b   v2    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xt3    tail  sw3   v3    vdd  sky130_fd_pr__pfet_01v8  w=4 l=0.5
+ ad=2 as=2 pd=9 ps=9
xv3a   v3    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xv3b   v3    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xv3c   v3    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xv3d   v3    vpu   vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

.ends cal_dac
