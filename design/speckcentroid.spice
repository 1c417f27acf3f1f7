* ============================================================================
* speckcentroid.spice  Spot locator channel
* ============================================================================
.include ring_core.spice
.include ccomp.spice
.include cal_dac.spice
.include bias_gen.spice

.subckt speckcentroid pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12
+ pd13 pd14 pd15 pdark ibias code0 code1 code2 code3 win0 win1 win2 win3
+ win4 win5 win6 win7 win8 win9 win10 win11 win12 win13 win14 win15 vdd vss

* ---------------------------------------------------------------------------
* Bias and calibration
* ---------------------------------------------------------------------------
xbias  ibias pdark vcas vdark vsink vth vdac vdd vss bias_gen
xdac   code0 code1 code2 code3 vdac vdark sum vres vdd vss cal_dac

* ---------------------------------------------------------------------------
* Ring
* ---------------------------------------------------------------------------
xcore pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13 pd14 pd15
+ out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13
+ out14 out15 sum vcas vdark vsink vres vdd vss ring_core

* ---------------------------------------------------------------------------
* Comparators
* ---------------------------------------------------------------------------
xcomp0  out0  vth win0  vdd vss ccomp
xcomp1  out1  vth win1  vdd vss ccomp
xcomp2  out2  vth win2  vdd vss ccomp
xcomp3  out3  vth win3  vdd vss ccomp
xcomp4  out4  vth win4  vdd vss ccomp
xcomp5  out5  vth win5  vdd vss ccomp
xcomp6  out6  vth win6  vdd vss ccomp
xcomp7  out7  vth win7  vdd vss ccomp
xcomp8  out8  vth win8  vdd vss ccomp
xcomp9  out9  vth win9  vdd vss ccomp
xcomp10 out10 vth win10 vdd vss ccomp
xcomp11 out11 vth win11 vdd vss ccomp
xcomp12 out12 vth win12 vdd vss ccomp
xcomp13 out13 vth win13 vdd vss ccomp
xcomp14 out14 vth win14 vdd vss ccomp
xcomp15 out15 vth win15 vdd vss ccomp

.ends speckcentroid
