* ============================================================================
* ccomp.spice  Flow current comparator against Ith
* ============================================================================
* Junction areas: every diffusion is 0.5 um long beyond the gate (as, ad = 0.5*w,
* ps, pd = 2*w + 1).

.subckt ccomp iin vth win vdd vss

* ---------------------------------------------------------------------------
* Flow mirror
* ---------------------------------------------------------------------------
* LVT diode keeps iin at 1.0 V at ss/1.62 V and 320 nA, where a regular
* pfet of any size drops more than 0.8 V
xmdiode iin    iin    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=2
+ ad=2 as=2 pd=9 ps=9
* copy: same size, 8 um2 for matching at 10 nA
xmcopy  cmp    iin    vdd    vdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=2
+ ad=2 as=2 pd=9 ps=9

* ---------------------------------------------------------------------------
* Threshold sink
* ---------------------------------------------------------------------------
* vth consumer, sinks Ith
xmth    cmp    vth    vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* Starved inverters
* ---------------------------------------------------------------------------
* Both stages pull down through one footer, so that together they never draw
* more than Ith while cmp or n1 rests mid-rail. Separate footers would let the
* two stages draw 2*Ith at the same input.
xmp1    n1     cmp    vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xmn1    n1     cmp    foot   vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xmp2    win    n1     vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xmn2    win    n1     foot   vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
* footer: vth consumer, caps the crowbar at Ith
xmfoot  foot   vth    vss    vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

.ends ccomp
