* ============================================================================
* speckcentroid_xy.spice  Two-dimensional spot detector, x and y channels
* ============================================================================
.include ring_core.spice
.include ccomp.spice
.include cal_dac.spice
.include bias_gen.spice

.subckt speckcentroid_xy x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14
+ x15 y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 pdark ibias
+ code_x0 code_x1 code_x2 code_x3 code_y0 code_y1 code_y2 code_y3
+ win_x0 win_x1 win_x2 win_x3 win_x4 win_x5 win_x6 win_x7 win_x8 win_x9
+ win_x10 win_x11 win_x12 win_x13 win_x14 win_x15 win_y0 win_y1 win_y2
+ win_y3 win_y4 win_y5 win_y6 win_y7 win_y8 win_y9 win_y10 win_y11 win_y12
+ win_y13 win_y14 win_y15 vdd vss

* ---------------------------------------------------------------------------
* Shared bias
* ---------------------------------------------------------------------------
* One bias generator and one bench current serve both channels. Every
* output is a gate line, so the second channel adds only its gates.
xbias  ibias pdark vcas vdark vsink vth vdac vdd vss bias_gen

* ---------------------------------------------------------------------------
* x channel: column lines
* ---------------------------------------------------------------------------
xdac_x  code_x0 code_x1 code_x2 code_x3 vdac vdark sum_x vres_x vdd vss cal_dac
xcore_x x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ out_x0 out_x1 out_x2 out_x3 out_x4 out_x5 out_x6 out_x7 out_x8 out_x9
+ out_x10 out_x11 out_x12 out_x13 out_x14 out_x15 sum_x vcas vdark vsink vres_x
+ vdd vss ring_core
xcomp_x0  out_x0  vth win_x0  vdd vss ccomp
xcomp_x1  out_x1  vth win_x1  vdd vss ccomp
xcomp_x2  out_x2  vth win_x2  vdd vss ccomp
xcomp_x3  out_x3  vth win_x3  vdd vss ccomp
xcomp_x4  out_x4  vth win_x4  vdd vss ccomp
xcomp_x5  out_x5  vth win_x5  vdd vss ccomp
xcomp_x6  out_x6  vth win_x6  vdd vss ccomp
xcomp_x7  out_x7  vth win_x7  vdd vss ccomp
xcomp_x8  out_x8  vth win_x8  vdd vss ccomp
xcomp_x9  out_x9  vth win_x9  vdd vss ccomp
xcomp_x10 out_x10 vth win_x10 vdd vss ccomp
xcomp_x11 out_x11 vth win_x11 vdd vss ccomp
xcomp_x12 out_x12 vth win_x12 vdd vss ccomp
xcomp_x13 out_x13 vth win_x13 vdd vss ccomp
xcomp_x14 out_x14 vth win_x14 vdd vss ccomp
xcomp_x15 out_x15 vth win_x15 vdd vss ccomp

* ---------------------------------------------------------------------------
* y channel: row lines
* ---------------------------------------------------------------------------
xdac_y  code_y0 code_y1 code_y2 code_y3 vdac vdark sum_y vres_y vdd vss cal_dac
xcore_y y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15
+ out_y0 out_y1 out_y2 out_y3 out_y4 out_y5 out_y6 out_y7 out_y8 out_y9
+ out_y10 out_y11 out_y12 out_y13 out_y14 out_y15 sum_y vcas vdark vsink vres_y
+ vdd vss ring_core
xcomp_y0  out_y0  vth win_y0  vdd vss ccomp
xcomp_y1  out_y1  vth win_y1  vdd vss ccomp
xcomp_y2  out_y2  vth win_y2  vdd vss ccomp
xcomp_y3  out_y3  vth win_y3  vdd vss ccomp
xcomp_y4  out_y4  vth win_y4  vdd vss ccomp
xcomp_y5  out_y5  vth win_y5  vdd vss ccomp
xcomp_y6  out_y6  vth win_y6  vdd vss ccomp
xcomp_y7  out_y7  vth win_y7  vdd vss ccomp
xcomp_y8  out_y8  vth win_y8  vdd vss ccomp
xcomp_y9  out_y9  vth win_y9  vdd vss ccomp
xcomp_y10 out_y10 vth win_y10 vdd vss ccomp
xcomp_y11 out_y11 vth win_y11 vdd vss ccomp
xcomp_y12 out_y12 vth win_y12 vdd vss ccomp
xcomp_y13 out_y13 vth win_y13 vdd vss ccomp
xcomp_y14 out_y14 vth win_y14 vdd vss ccomp
xcomp_y15 out_y15 vth win_y15 vdd vss ccomp

* ---------------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------------
* Each channel is placed as the drawn channel is, the x channel under the
* subaperture and the y channel up its left edge, with the bias generator
* in the corner between them. A channel's own top-level wiring is taken
* net by net from the drawn channel's extraction, less its blocks' own
* (vcas 4.4, vdark 10.3, vsink 3.8, vth 6.1, vdac 5.9, sum 4.4, vres 2.8 fF).
* Each shared bias line then runs about 200 um further to the y core on
* metal 4, about 10 fF with fringe.
cw_vcas    vcas    vss  19f
cw_vdark   vdark   vss  31f
cw_vsink   vsink   vss  18f
cw_vth     vth     vss  22f
cw_vdac    vdac    vss  22f
cw_pdark   pdark   vss  3f
cw_ibias   ibias   vss  1f
cw_sum_x   sum_x   vss  5f
cw_sum_y   sum_y   vss  5f
cw_vres_x  vres_x  vss  3f
cw_vres_y  vres_y  vss  3f
* lines from the subaperture's edge to the core's inputs: the lines come at
* 25 um and the inputs at 12.4 um, so each runs about 200 um on average
cw_x0  x0  vss  10f
cw_x1  x1  vss  10f
cw_x2  x2  vss  10f
cw_x3  x3  vss  10f
cw_x4  x4  vss  10f
cw_x5  x5  vss  10f
cw_x6  x6  vss  10f
cw_x7  x7  vss  10f
cw_x8  x8  vss  10f
cw_x9  x9  vss  10f
cw_x10 x10 vss  10f
cw_x11 x11 vss  10f
cw_x12 x12 vss  10f
cw_x13 x13 vss  10f
cw_x14 x14 vss  10f
cw_x15 x15 vss  10f
cw_y0  y0  vss  10f
cw_y1  y1  vss  10f
cw_y2  y2  vss  10f
cw_y3  y3  vss  10f
cw_y4  y4  vss  10f
cw_y5  y5  vss  10f
cw_y6  y6  vss  10f
cw_y7  y7  vss  10f
cw_y8  y8  vss  10f
cw_y9  y9  vss  10f
cw_y10 y10 vss  10f
cw_y11 y11 vss  10f
cw_y12 y12 vss  10f
cw_y13 y13 vss  10f
cw_y14 y14 vss  10f
cw_y15 y15 vss  10f
* flow lines from each core to its comparators, as drawn in the channel
cw_out_x0  out_x0  vss  1f
cw_out_x1  out_x1  vss  1f
cw_out_x2  out_x2  vss  1f
cw_out_x3  out_x3  vss  1f
cw_out_x4  out_x4  vss  1f
cw_out_x5  out_x5  vss  1f
cw_out_x6  out_x6  vss  1f
cw_out_x7  out_x7  vss  1f
cw_out_x8  out_x8  vss  1f
cw_out_x9  out_x9  vss  1f
cw_out_x10 out_x10 vss  1f
cw_out_x11 out_x11 vss  1f
cw_out_x12 out_x12 vss  1f
cw_out_x13 out_x13 vss  1f
cw_out_x14 out_x14 vss  1f
cw_out_x15 out_x15 vss  1f
cw_out_y0  out_y0  vss  1f
cw_out_y1  out_y1  vss  1f
cw_out_y2  out_y2  vss  1f
cw_out_y3  out_y3  vss  1f
cw_out_y4  out_y4  vss  1f
cw_out_y5  out_y5  vss  1f
cw_out_y6  out_y6  vss  1f
cw_out_y7  out_y7  vss  1f
cw_out_y8  out_y8  vss  1f
cw_out_y9  out_y9  vss  1f
cw_out_y10 out_y10 vss  1f
cw_out_y11 out_y11 vss  1f
cw_out_y12 out_y12 vss  1f
cw_out_y13 out_y13 vss  1f
cw_out_y14 out_y14 vss  1f
cw_out_y15 out_y15 vss  1f

.ends speckcentroid_xy
