* ============================================================================
* harness.spice  Bias, pixel array and logic loads around the detector
* ============================================================================
* A deck that includes this file drives vdd (vsup), the light nodes spot_x,
* spot_y and ipk, and the code nodes (from logic.spice).

* ---------------------------------------------------------------------------
* Bias current, 50 nA with 1 GOhm of source resistance
* ---------------------------------------------------------------------------
ibench   vdd   ibias  50n
rbench   vdd   ibias  1g

* ---------------------------------------------------------------------------
* Pixel array
* ---------------------------------------------------------------------------
xarray x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 y0 y1 y2 y3 y4 y5
+ y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 pdark spot_x spot_y ipk photodiode_array

* ---------------------------------------------------------------------------
* Detector
* ---------------------------------------------------------------------------
xdut x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15 y0 y1 y2 y3 y4 y5
+ y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 pdark ibias code_x0 code_x1 code_x2
+ code_x3 code_y0 code_y1 code_y2 code_y3 win_x0 win_x1 win_x2 win_x3 win_x4
+ win_x5 win_x6 win_x7 win_x8 win_x9 win_x10 win_x11 win_x12 win_x13 win_x14
+ win_x15 win_y0 win_y1 win_y2 win_y3 win_y4 win_y5 win_y6 win_y7 win_y8
+ win_y9 win_y10 win_y11 win_y12 win_y13 win_y14 win_y15 vdd 0
+ speckcentroid_xy

* comparator outputs to the logic, about 100 um of wire each
cw_win_x0  win_x0  0 10f
cw_win_x1  win_x1  0 10f
cw_win_x2  win_x2  0 10f
cw_win_x3  win_x3  0 10f
cw_win_x4  win_x4  0 10f
cw_win_x5  win_x5  0 10f
cw_win_x6  win_x6  0 10f
cw_win_x7  win_x7  0 10f
cw_win_x8  win_x8  0 10f
cw_win_x9  win_x9  0 10f
cw_win_x10 win_x10 0 10f
cw_win_x11 win_x11 0 10f
cw_win_x12 win_x12 0 10f
cw_win_x13 win_x13 0 10f
cw_win_x14 win_x14 0 10f
cw_win_x15 win_x15 0 10f
cw_win_y0  win_y0  0 10f
cw_win_y1  win_y1  0 10f
cw_win_y2  win_y2  0 10f
cw_win_y3  win_y3  0 10f
cw_win_y4  win_y4  0 10f
cw_win_y5  win_y5  0 10f
cw_win_y6  win_y6  0 10f
cw_win_y7  win_y7  0 10f
cw_win_y8  win_y8  0 10f
cw_win_y9  win_y9  0 10f
cw_win_y10 win_y10 0 10f
cw_win_y11 win_y11 0 10f
cw_win_y12 win_y12 0 10f
cw_win_y13 win_y13 0 10f
cw_win_y14 win_y14 0 10f
cw_win_y15 win_y15 0 10f
