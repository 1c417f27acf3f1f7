* ============================================================================
* ring_cell.spice  Pixel path and winner-take-all cell
* ============================================================================
* Junction areas: every diffusion is 0.5 um long beyond the gate (as, ad = 0.5*w,
* ps, pd = 2*w + 1), the single-finger form of a contacted end.

.subckt ring_cell pd c cnext out sum v fg vcas vdark vsink vres vdd vss

* ---------------------------------------------------------------------------
* Dark-current source on the photodiode node
* ---------------------------------------------------------------------------
* Self-cascode copy of the covered photodiode's current, taken off before the
* cascode so that the mirror carries the light alone. The lower device's
* W*L = 40 um2 gives about 1.5% matching at 160 pA. The upper device is
* narrower than the reference's, so the lower one's drain sits near 2.3 UT
* against the reference's 5 UT and every copy aims about 6% below the dark
* current. An excess would charge the photodiode node up and cut a dim
* pixel off.
xmd    dm    vdark vdd   vdd  sky130_fd_pr__pfet_01v8  w=4 l=10
+ ad=2 as=2 pd=9 ps=9
xmdt   pd    vdark dm    vdd  sky130_fd_pr__pfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3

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
* W/L = 2/4, W*L = 8 um2 for about 3.5% matching, W/L = 0.5 as before for
* the compliance at ss_cold
xmp1   pg    pg    vdd   vdd  sky130_fd_pr__pfet_01v8  w=2 l=4
+ ad=1 as=1 pd=5 ps=5
* sense output
xmp2   pa    pg    vdd   vdd  sky130_fd_pr__pfet_01v8  w=2 l=4
+ ad=1 as=1 pd=5 ps=5
xmp2c  v     vcas  pa    vdd  sky130_fd_pr__pfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
* level sum output
xmp3   pb    pg    vdd   vdd  sky130_fd_pr__pfet_01v8  w=2 l=4
+ ad=1 as=1 pd=5 ps=5
xmp3c  sum   vcas  pb    vdd  sky130_fd_pr__pfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* Winner-take-all cell
* ---------------------------------------------------------------------------
* sense device, c follows n*UT*ln(I). W*L = 2 um2, because a larger gate
* on c let the loop oscillate and slowed the 10 pA settling.
xms    v    c     vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3
* Flow: low threshold keeps v below the mirror's compliance at 1.62 V,
* and W*L = 1 um2 holds the sense node near 30 fF. Its gate fg is a port
* of its own, joined to v in ring_core, so that a bench can open the loop.
xmf    out  fg    c     vss  sky130_fd_pr__nfet_01v8_lvt  w=2 l=0.5
+ ad=1 as=1 pd=5 ps=5
* Compensation: MOS capacitor, about 4 fF in inversion, which a winner's
* sense node always is. It keeps the sense node's pole dominant at 1 nA.
* More slows the 10 pA sub-pixel steps, which charge v with about 1 pA.
xmcv   vss  v     vss   vss  sky130_fd_pr__nfet_01v8_lvt  w=1 l=0.5
+ ad=0.5 as=0.5 pd=3 ps=3
* sink: same W/L as the vsink diode in bias_gen (Is = 20 nA)
xmk    c    vsink vss   vss  sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
* active resistor to the next cell, bulk at ground so that its conductance
* follows exp(vres/nUT - c/UT) like the replica in cal_dac
xmr    c    vres  cnext vss  sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3

.ends ring_cell
