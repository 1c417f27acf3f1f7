xy_compliance: pixel mirror headroom of the line peak at a fixed code
* ============================================================================
* compliance.sp  Pixel mirror headroom of the line peak at a fixed code
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/speckcentroid_xy.spice
.include ../pixel_array.spice
.include harness.spice

* ---------------------------------------------------------------------------
* Supply and codes
* ---------------------------------------------------------------------------
* Both codes are held at 8, the code the search applies at every corner, so
* that no logic runs. Device parameters are read, so the bench runs on the
* schematics (signoff sim ... --schematic).
vsup   vdd   0  {vdd}
.param vdd=1.8
vcode3  code_x3  0  {vdd}
vcode2  code_x2  0  0
vcode1  code_x1  0  0
vcode0  code_x0  0  0
vcodey3 code_y3  0  {vdd}
vcodey2 code_y2  0  0
vcodey1 code_y1  0  0
vcodey0 code_y0  0  0

* ---------------------------------------------------------------------------
* Reference beam at 1 nA on (7.5, 8.0) px
* ---------------------------------------------------------------------------
* Row line y8 then carries the line peak, about 1.6 times the pixel peak.
.param reference_x=7.5 reference_y=8.0 ipeak=1n
vspot_x  spot_x  0  {reference_x}
vspot_y  spot_y  0  {reference_y}
vipk     ipk     0  {ipeak*1e12}

.control
set num_threads=1
save v(vdd) v(y8) v(xdut.xcore_y.v8) v(xdut.xcore_y.xcell8.pa)
+ @m.xdut.xcore_y.xcell8.xmp2.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore_y.xcell8.xmp2.msky130_fd_pr__pfet_01v8[id]
+ v(win_y7) v(win_y8) v(win_y9) v(win_x7) v(win_x8)
tran 10u 3m 0 20u
let last = length(time) - 1
let vdd_end = v(vdd)[last]
let pa_end = v(xdut.xcore_y.xcell8.pa)[last]
let mirror_vsd = vdd_end - pa_end
let mirror_vdsat = abs(@m.xdut.xcore_y.xcell8.xmp2.msky130_fd_pr__pfet_01v8[vdsat][last])
let mirror_margin = mirror_vsd - mirror_vdsat
let mirror_na = abs(@m.xdut.xcore_y.xcell8.xmp2.msky130_fd_pr__pfet_01v8[id][last])*1e9
let sense_v = v(xdut.xcore_y.v8)[last]
let line_v = v(y8)[last]
let winners_y789 = (v(win_y7)[last] gt vdd_end/2) + (v(win_y8)[last] gt vdd_end/2) + (v(win_y9)[last] gt vdd_end/2)
let winners_x78 = (v(win_x7)[last] gt vdd_end/2) + (v(win_x8)[last] gt vdd_end/2)
print mirror_vsd mirror_vdsat mirror_margin mirror_na sense_v line_v winners_y789 winners_x78
.endc
.end
