bias_gen operating point at the bias lines
* ============================================================================
* bias_gen_op.sp  Bias generator operating point and dark copy
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../design/bias_gen.spice
.include photodiode.spice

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
iref     vdd    nin    50n
rref     vdd    nin    100G
vin      nin    ibias  0

* ---------------------------------------------------------------------------
* Covered reference photodiode
* ---------------------------------------------------------------------------
xpdark   pdc    covered_photodiode
vpdark   pdark  pdc    0

xbias    ibias  pdark  vcas   vdark  vsink  vth    vdac   vddb   0  bias_gen

* ---------------------------------------------------------------------------
* Measured consumers
* ---------------------------------------------------------------------------
* drains held at 0.6 V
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
* pixel dark source, its drain at the photodiode node's 0.2 V
vpix     pix    0      0.2
vdark_m  ddark  pix    0
xdark    dmid   vdark  vdd    vdd  sky130_fd_pr__pfet_01v8  w=4 l=10
+ ad=2 as=2 pd=9 ps=9
xdarkt   ddark  vdark  dmid   vdd  sky130_fd_pr__pfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3

* ---------------------------------------------------------------------------
* Line loads
* ---------------------------------------------------------------------------
* remaining consumer gates, drain tied to source, plus 50 fF of wire
xsinkld  0      vsink  0      0    sky130_fd_pr__nfet_01v8  w=1 l=4 m=17
+ ad=0.5 as=0.5 pd=3 ps=3
xthld    0      vth    0      0    sky130_fd_pr__nfet_01v8  w=1 l=4 m=31
+ ad=0.5 as=0.5 pd=3 ps=3
xdarkld  vdd    vdark  vdd    vdd  sky130_fd_pr__pfet_01v8  w=4 l=10 m=17
+ ad=2 as=2 pd=9 ps=9
xdarktld vdd    vdark  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=2 m=17
+ ad=0.5 as=0.5 pd=3 ps=3
xcasnld  0      vcas   0      0    sky130_fd_pr__nfet_01v8  w=1 l=1 m=18
+ ad=0.5 as=0.5 pd=3 ps=3
xcaspld  vdd    vcas   vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=1 m=36
+ ad=0.5 as=0.5 pd=3 ps=3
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
xpdlow   pdlow  covered_photodiode
iphlow   pdlow  0      10p
xcaslow  pglow  vcas   pdlow  0    sky130_fd_pr__nfet_01v8  w=1 l=1
+ ad=0.5 as=0.5 pd=3 ps=3
xp1low   pglow  pglow  vdd    vdd  sky130_fd_pr__pfet_01v8  w=1 l=2
+ ad=0.5 as=0.5 pd=3 ps=3

xpdhigh  pdhigh covered_photodiode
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
let ibias_in    = i(vin)
let bias_supply = i(vmeter)
let v_ibias     = v(ibias)
let v_vcas      = v(vcas)
let v_vsink     = v(vsink)
let v_vth       = v(vth)
let v_vdac      = v(vdac)
let v_vdark     = v(vdark)
let isink       = i(vsink_m)
let ith         = i(vth_m)
let idac        = i(vdac_m)
let idark       = i(vdark_m)
let pd_dark     = i(vpdark)
let dark_ratio  = idark/pd_dark
let pd_10p      = v(pdlow)
let pd_1n       = v(pdhigh)
let mirror_vsd  = v(vdd) - v(pahigh)
print ibias_in bias_supply v_ibias v_vcas v_vsink v_vth v_vdac v_vdark
print isink ith idac idark pd_dark dark_ratio pd_10p pd_1n mirror_vsd
.endc

.end
