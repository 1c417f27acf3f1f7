* ============================================================================
* ccomp.spice  Flow current comparator against Ith
* ============================================================================
* Junction areas: every diffusion is 0.5 um long beyond the gate (as, ad = 0.5*w,
* ps, pd = 2*w + 1).

.subckt ccomp iin vth win vdd vss

* ---------------------------------------------------------------------------
* Flow mirror
* ---------------------------------------------------------------------------
* LVT keeps iin at 1.0 V at ss/1.62 V and 320 nA, where a regular pfet of
* any size drops more than 0.8 V, and W*L = 8 um2 matches it at 10 nA
xmdiode  iin    iin    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=2
+ ad=2 as=2 pd=9 ps=9
* copy, same size as the diode
xmcopy   cmp    iin    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=2
+ ad=2 as=2 pd=9 ps=9

* ---------------------------------------------------------------------------
* Threshold sink
* ---------------------------------------------------------------------------
* vth consumer, sinks Ith
xmth     cmp    vth    vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* Hysteresis
* ---------------------------------------------------------------------------
* While n1 is low, about 1/40 of the flow is added to cmp, so n1 and win snap
* instead of resting mid-rail. The falling threshold sits 0.2 to 0.5 nA below
* the rising one.
* W/L 1/40 of the diode's
xmhyst   hyst   iin    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=8
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
* switch, same size as the inverter devices
xmswitch cmp    n1     hyst   vdd  sky130_fd_pr__pfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* Starved inverter
* ---------------------------------------------------------------------------
* L = 1 holds the off current near 1 pA at ff/70 C
xmp1     n1     cmp    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xmn1     n1     cmp    foot   vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
* footer: vth consumer, holds the crowbar to Ith while cmp rests mid-rail
xmfoot   foot   vth    vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* Output inverter
* ---------------------------------------------------------------------------
* The pull-up is fed from a 1/20 copy of the flow. It limits the crowbar to
* about 0.5 nA while n1 crosses mid-rail, and still gives 5 nA at 100 nA of
* flow, enough to raise win in under 10 us. A footer here would add a second
* Ith to the parked current.
xmhead   head   iin    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=4
+ ad=0.21 as=0.21 pd=1.84 ps=1.84
* L = 1 as above
xmp2     win    n1     head   vdd  sky130_fd_pr__pfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
* to vss directly, so the low level does not follow foot
xmn2     win    n1     vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3

.ends ccomp
