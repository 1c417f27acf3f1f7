* ============================================================================
* bias_gen.spice  Bias lines and dark-current copy
* ============================================================================
* Junction areas: every diffusion is 0.5 um long beyond the gate (as, ad = 0.5*w,
* ps, pd = 2*w + 1).

.subckt bias_gen ibias pdark vcas vdark vsink vth vdac vdd vss

* ---------------------------------------------------------------------------
* Input mirror
* ---------------------------------------------------------------------------
* Every mirror here is a self-cascode. A W/L = 1/4 unit sets the ratio, and a
* W/L = 4/1 device on the same gate above it holds the unit's drain near 70 mV
* in every branch. Plain L = 4 units would run 6 to 9% high, because the outputs
* sit 0.5 V above their diode and the kit's nfet keeps a large DIBL even at
* L = 16.

* ten 5 nA units take the 50 nA input
xmib0   nmid   ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmib1   nmid   ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmib2   nmid   ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmib3   nmid   ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmib4   nmid   ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmib5   nmid   ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmib6   nmid   ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmib7   nmid   ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmib8   nmid   ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmib9   nmid   ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
* cascodes, W/L 16 times the unit's
xmit0   ibias  ibias  nmid   vss  sky130_fd_pr__nfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmit1   ibias  ibias  nmid   vss  sky130_fd_pr__nfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmit2   ibias  ibias  nmid   vss  sky130_fd_pr__nfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmit3   ibias  ibias  nmid   vss  sky130_fd_pr__nfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmit4   ibias  ibias  nmid   vss  sky130_fd_pr__nfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmit5   ibias  ibias  nmid   vss  sky130_fd_pr__nfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmit6   ibias  ibias  nmid   vss  sky130_fd_pr__nfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmit7   ibias  ibias  nmid   vss  sky130_fd_pr__nfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmit8   ibias  ibias  nmid   vss  sky130_fd_pr__nfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmit9   ibias  ibias  nmid   vss  sky130_fd_pr__nfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
* one unit to the PMOS diode
xmob    omid   ibias  vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmot    pgate  ibias  omid   vss  sky130_fd_pr__nfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9

* ---------------------------------------------------------------------------
* PMOS mirror
* ---------------------------------------------------------------------------
* diode, one 5 nA unit
xmpb    pmid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmpt    pgate  pgate  pmid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
* vsink: 4 units, 20 nA
xmsb0   smid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmsb1   smid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmsb2   smid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmsb3   smid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmst0   vsink  pgate  smid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmst1   vsink  pgate  smid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmst2   vsink  pgate  smid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmst3   vsink  pgate  smid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
* vth: 2 units, 10 nA
xmtb0   tmid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmtb1   tmid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmtt0   vth    pgate  tmid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmtt1   vth    pgate  tmid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
* vdac: 1 unit, 5 nA
xmdb0   dmid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmdt0   vdac   pgate  dmid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
* vcas: 8 units, 40 nA
xmcb0   cmid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmcb1   cmid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmcb2   cmid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmcb3   cmid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmcb4   cmid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmcb5   cmid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmcb6   cmid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmcb7   cmid   pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmct0   vcas   pgate  cmid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmct1   vcas   pgate  cmid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmct2   vcas   pgate  cmid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmct3   vcas   pgate  cmid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmct4   vcas   pgate  cmid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmct5   vcas   pgate  cmid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmct6   vcas   pgate  cmid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9
xmct7   vcas   pgate  cmid   vdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+ ad=2 as=2 pd=9 ps=9

* ---------------------------------------------------------------------------
* Reference diodes
* ---------------------------------------------------------------------------
* same W/L as every consumer
xmsink  vsink  vsink  vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmth    vth    vth    vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
xmdac   vdac   vdac   vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
* At 40 nA vcas sits near 0.54 V. The photodiode nodes then stay within
* 0.13 to 0.28 V from 10 pA to 1 nA, and the pixel mirror keeps 0.23 V of
* Vsd at ss/1.62 V. Less current lowers the photodiode node toward 0.1 V.
xmcas   vcas   vcas   vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* Dark-current reference
* ---------------------------------------------------------------------------
* The covered photodiode's current flows through a copy of the pixel cascode
* into a diode-connected self-cascode, whose gate is vdark. The lower device
* equals the pixel's. The wide upper device saturates it, and the pixels'
* narrow upper devices do not, which sets their copies about 6% low.
xmdcas  vdark  vcas   pdark  vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xmdref  dref   vdark  vdd    vdd  sky130_fd_pr__pfet_01v8  w=4 l=10
+ ad=2 as=2 pd=9 ps=9
xmdreft vdark  vdark  dref   vdd  sky130_fd_pr__pfet_01v8  w=8 l=0.5
+ ad=4 as=4 pd=17 ps=17

.ends bias_gen
