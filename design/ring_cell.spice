* ============================================================================
* ring_cell.spice  Pixel path and winner-take-all cell
* ============================================================================
* Junction areas: every diffusion is 0.5 um long beyond the gate (as, ad = 0.5*w,
* ps, pd = 2*w + 1), the single-finger form of a contacted end.

.subckt ring_cell pd c cnext out sum vcas vdark vsink vres vdd vss

* ---------------------------------------------------------------------------
* Photodiode cascode
* ---------------------------------------------------------------------------
* holds pd at vcas - Vgs, about 0.2 to 0.35 V from 10 pA to 1 nA
xmcas  pg    vcas  pd    vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* Cascoded PMOS mirror
* ---------------------------------------------------------------------------
* The output cascodes take their gate from vcas. A stacked-diode cascode
* left the input branch 0.2 V at 1 nA and pushed the photodiode cascode
* into triode.
* W/L = 1/2 keeps each gate near 17 fF and the mismatch near 7%
xmp1   pg    pg    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3
* sense output
xmp2   pa    pg    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3
xmp2c  v     vcas  pa    vdd  sky130_fd_pr__pfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
* level sum output
xmp3   pb    pg    vdd   vdd  sky130_fd_pr__pfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3
xmp3c  sum   vcas  pb    vdd  sky130_fd_pr__pfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* Dark-current copy
* ---------------------------------------------------------------------------
* same W/L as the dark diode in bias_gen, so it sinks one dark current
xmdk   v    vdark vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* Winner-take-all cell
* ---------------------------------------------------------------------------
* sense device, c follows n*UT*ln(I), W*L = 2 um2 for a few mV of offset
xms    v    c     vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3
* flow: low threshold keeps v below the mirror's compliance at 1.62 V,
* and W*L = 1 um2 holds the sense node near 30 fF
xmf    out  v     c     vss  sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.5
+ ad=1 as=1 pd=5 ps=5
* sink: same W/L as the vsink diode in bias_gen (Is = 20 nA)
xmk    c    vsink vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
* active resistor to the next cell, bulk at ground so that its conductance
* follows exp(vres/nUT - c/UT) like the replica in cal_dac
xmr    c    vres  cnext vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3

.ends ring_cell
