* ============================================================================
* harness.spice  Bias and photodiodes around the channel
* ============================================================================
* A deck that includes this file drives vdd (vsup) and the nodes spot, ipk
* and code0 to code3 (from logic.spice or its own sources).

* ---------------------------------------------------------------------------
* Bias current, 50 nA with 1 GOhm of source resistance
* ---------------------------------------------------------------------------
ibench   vdd   ibias  50n
rbench   vdd   ibias  1g

* ---------------------------------------------------------------------------
* Photodiodes
* ---------------------------------------------------------------------------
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
* Channel
* ---------------------------------------------------------------------------
xdut pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ pdark ibias code0 code1 code2 code3 win0 win1 win2 win3 win4 win5 win6 win7
+ win8 win9 win10 win11 win12 win13 win14 win15 vdd 0 speckcentroid

* comparator outputs to the logic, about 100 um of wire each
cw0  win0  0 10f
cw1  win1  0 10f
cw2  win2  0 10f
cw3  win3  0 10f
cw4  win4  0 10f
cw5  win5  0 10f
cw6  win6  0 10f
cw7  win7  0 10f
cw8  win8  0 10f
cw9  win9  0 10f
cw10 win10 0 10f
cw11 win11 0 10f
cw12 win12 0 10f
cw13 win13 0 10f
cw14 win14 0 10f
cw15 win15 0 10f
