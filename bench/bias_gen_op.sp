bias_gen operating point at the bias lines
* ============================================================================
* bias_gen_op.sp  Bias generator operating point and dark copy
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/bias_gen.spice

* ngspice puts gmin across every junction. The default 1 pS adds about 1 pA
* at 1 V and would swamp the photodiode's dark current at 27 C and below.
.option gmin=1e-15

.param vdd=1.8

* ---------------------------------------------------------------------------
* Supply and input current
* ---------------------------------------------------------------------------
vsupply  vdd    0      {vdd}
vmeter   vdd    vddb   0
* 50 nA source with 100 Gohm output resistance
ibias    vdd    nin    50n
rbias    vdd    nin    100G
vin      nin    ibias  0

* ---------------------------------------------------------------------------
* Covered reference photodiode
* ---------------------------------------------------------------------------
xpdark   0      pdc    sky130_fd_pr__photodiode  area=11300 perim=425
vpdark   pdark  pdc    0

xbias    ibias  pdark  vcas   vdark  vsink  vth    vdac   vddb   0  bias_gen

* ---------------------------------------------------------------------------
* Measured consumers
* ---------------------------------------------------------------------------
* drains held at 0.6 V, near the ring cell's common node
vdrain   drain  0      0.6
vsink_m  drain  dsink  0
xsink    dsink  vsink  0      0    sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
vth_m    drain  dth    0
xth      dth    vth    0      0    sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
vdac_m   drain  ddac   0
xdac     ddac   vdac   0      0    sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3
vdark_m  drain  ddark  0
xdark    ddark  vdark  0      0    sky130_fd_pr__nfet_01v8  w=1 l=4
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* Line loads
* ---------------------------------------------------------------------------
* remaining consumer gates, drain tied to source, plus 50 fF of wire
xsinkld  0      vsink  0      0    sky130_fd_pr__nfet_01v8  w=1 l=4 m=17
xthld    0      vth    0      0    sky130_fd_pr__nfet_01v8  w=1 l=4 m=31
xdarkld  0      vdark  0      0    sky130_fd_pr__nfet_01v8  w=1 l=4 m=33
xcasnld  0      vcas   0      0    sky130_fd_pr__nfet_01v8  w=1 l=1 m=18
xcaspld  vddb   vcas   vddb   vddb sky130_fd_pr__pfet_01v8  w=1 l=1 m=36
cvsink   vsink  0      50f
cvth     vth    0      50f
cvdac    vdac   0      50f
cvdark   vdark  0      50f
cvcas    vcas   0      50f

* ---------------------------------------------------------------------------
* Pixel front ends on vcas
* ---------------------------------------------------------------------------
* Copies of the ring cell's photodiode cascode and mirror at the ends of the
* photocurrent range. The sense node is held at 0.6 V.
xpdlow   0      pdlow  sky130_fd_pr__photodiode  area=11300 perim=425
iphlow   pdlow  0      10p
xcaslow  pglow  vcas   pdlow  0    sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xp1low   pglow  pglow  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3

xpdhigh  0      pdhigh sky130_fd_pr__photodiode  area=11300 perim=425
iphhigh  pdhigh 0      1n
xcashigh pghigh vcas   pdhigh 0    sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xp1high  pghigh pghigh vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3
xp2high  pahigh pghigh vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3
xp2chigh vhigh  vcas   pahigh vdd  sky130_fd_pr__pfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
vsense   vhigh  0      0.6

.control
op
let ibias_na     = i(vin)*1e9
let bias_na      = i(vmeter)*1e9
let v_ibias      = v(ibias)
let v_vcas       = v(vcas)
let v_vsink      = v(vsink)
let v_vth        = v(vth)
let v_vdac       = v(vdac)
let v_vdark      = v(vdark)
let isink_na     = i(vsink_m)*1e9
let ith_na       = i(vth_m)*1e9
let idac_na      = i(vdac_m)*1e9
let idark_pa     = i(vdark_m)*1e12
let pd_dark_pa   = i(vpdark)*1e12
let dark_ratio   = i(vdark_m)/i(vpdark)
let pd_10p_v     = v(pdlow)
let pd_1n_v      = v(pdhigh)
let mirror_vsd_v = v(vdd)-v(pahigh)
print ibias_na bias_na v_ibias v_vcas v_vsink v_vth v_vdac v_vdark
print isink_na ith_na idac_na idark_pa pd_dark_pa dark_ratio
print pd_10p_v pd_1n_v mirror_vsd_v
.endc

.end
