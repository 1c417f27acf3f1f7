* ============================================================================
* pixel_array.spice  Subaperture of 16 x 16 pixels as lines
* ============================================================================
* Every pixel (25 um pitch) is split into four quarters of about 10 um square
* of n-well. Pixel (i, j) is centred at x = j, y = i in pixels, and y grows
* downwards, so its top-left quarter is centred at (j - 0.25, i - 0.25). The
* row photodiode takes the top-left and bottom-right quarters and the column
* photodiode the top-right and bottom-left ones, its mirror image. Every line
* (row line y_i, column line x_j and the covered line dark) is one kit
* photodiode with the summed area and perimeter of its 32 quarters, its wire
* and a current source for the light.
*
* Wire: a 400 um run across the array and about 200 um of branches into the
* quarters, 0.14 um wide, in metal1 for the rows and metal2 for the columns.
* The kit's nominal extraction table (sky130A.tech of magic) gives metal1
* over the substrate 25.8 aF/um2 and 40.6 aF/um of fringe on each edge, so
* 51 fF, and metal2 47 fF. Both lines take 50 fF, so that they stay alike.
*
* The light is a current computed from the spot position (nodes spot_x and
* spot_y, in pixels) and peak (node ipk, in pA, the current of a whole pixel
* at the spot's centre) for a FWHM of 3 px. The profile is separable, so each
* line's 32 quarters reduce to two terms. The helper nodes left and right
* hold the x profile summed over the left-hand and right-hand quarter
* centres of a row (j - 0.25 and j + 0.25), top and bottom the y profile over
* the upper and lower quarter centres of a column.

.subckt photodiode_array x0 x1 x2 x3 x4 x5 x6 x7 x8 x9 x10 x11 x12 x13 x14 x15
+ y0 y1 y2 y3 y4 y5 y6 y7 y8 y9 y10 y11 y12 y13 y14 y15 dark spot_x spot_y ipk

* ---------------------------------------------------------------------------
* Line sizes
* ---------------------------------------------------------------------------
* 32 quarters of 10 um x 10 um
.param line_area  = 3200
* 32 quarters of 40 um edge
.param line_perim = 1280
* metal1 or metal2 wire, see above
.param line_wire  = 50f

* ---------------------------------------------------------------------------
* Light
* ---------------------------------------------------------------------------
* spread = 4 ln2 / FWHM^2 for 3 px, quarter = one quarter's share in A per pA
.param spread  = {4*ln(2)/9}
.param quarter = 0.25e-12

* quarter-centre profiles
bleft   left   0  v =
+ exp(-spread*(-0.25-v(spot_x))**2) + exp(-spread*(0.75-v(spot_x))**2)
+ + exp(-spread*(1.75-v(spot_x))**2) + exp(-spread*(2.75-v(spot_x))**2)
+ + exp(-spread*(3.75-v(spot_x))**2) + exp(-spread*(4.75-v(spot_x))**2)
+ + exp(-spread*(5.75-v(spot_x))**2) + exp(-spread*(6.75-v(spot_x))**2)
+ + exp(-spread*(7.75-v(spot_x))**2) + exp(-spread*(8.75-v(spot_x))**2)
+ + exp(-spread*(9.75-v(spot_x))**2) + exp(-spread*(10.75-v(spot_x))**2)
+ + exp(-spread*(11.75-v(spot_x))**2) + exp(-spread*(12.75-v(spot_x))**2)
+ + exp(-spread*(13.75-v(spot_x))**2) + exp(-spread*(14.75-v(spot_x))**2)
bright  right  0  v =
+ exp(-spread*(0.25-v(spot_x))**2) + exp(-spread*(1.25-v(spot_x))**2)
+ + exp(-spread*(2.25-v(spot_x))**2) + exp(-spread*(3.25-v(spot_x))**2)
+ + exp(-spread*(4.25-v(spot_x))**2) + exp(-spread*(5.25-v(spot_x))**2)
+ + exp(-spread*(6.25-v(spot_x))**2) + exp(-spread*(7.25-v(spot_x))**2)
+ + exp(-spread*(8.25-v(spot_x))**2) + exp(-spread*(9.25-v(spot_x))**2)
+ + exp(-spread*(10.25-v(spot_x))**2) + exp(-spread*(11.25-v(spot_x))**2)
+ + exp(-spread*(12.25-v(spot_x))**2) + exp(-spread*(13.25-v(spot_x))**2)
+ + exp(-spread*(14.25-v(spot_x))**2) + exp(-spread*(15.25-v(spot_x))**2)
btop    top    0  v =
+ exp(-spread*(-0.25-v(spot_y))**2) + exp(-spread*(0.75-v(spot_y))**2)
+ + exp(-spread*(1.75-v(spot_y))**2) + exp(-spread*(2.75-v(spot_y))**2)
+ + exp(-spread*(3.75-v(spot_y))**2) + exp(-spread*(4.75-v(spot_y))**2)
+ + exp(-spread*(5.75-v(spot_y))**2) + exp(-spread*(6.75-v(spot_y))**2)
+ + exp(-spread*(7.75-v(spot_y))**2) + exp(-spread*(8.75-v(spot_y))**2)
+ + exp(-spread*(9.75-v(spot_y))**2) + exp(-spread*(10.75-v(spot_y))**2)
+ + exp(-spread*(11.75-v(spot_y))**2) + exp(-spread*(12.75-v(spot_y))**2)
+ + exp(-spread*(13.75-v(spot_y))**2) + exp(-spread*(14.75-v(spot_y))**2)
bbottom bottom 0  v =
+ exp(-spread*(0.25-v(spot_y))**2) + exp(-spread*(1.25-v(spot_y))**2)
+ + exp(-spread*(2.25-v(spot_y))**2) + exp(-spread*(3.25-v(spot_y))**2)
+ + exp(-spread*(4.25-v(spot_y))**2) + exp(-spread*(5.25-v(spot_y))**2)
+ + exp(-spread*(6.25-v(spot_y))**2) + exp(-spread*(7.25-v(spot_y))**2)
+ + exp(-spread*(8.25-v(spot_y))**2) + exp(-spread*(9.25-v(spot_y))**2)
+ + exp(-spread*(10.25-v(spot_y))**2) + exp(-spread*(11.25-v(spot_y))**2)
+ + exp(-spread*(12.25-v(spot_y))**2) + exp(-spread*(13.25-v(spot_y))**2)
+ + exp(-spread*(14.25-v(spot_y))**2) + exp(-spread*(15.25-v(spot_y))**2)

* row lines: top-left quarters on left, bottom-right ones on right
blight_y0  y0  0  i = quarter*v(ipk)*(
+ exp(-spread*(-0.25-v(spot_y))**2)*v(left) + exp(-spread*(0.25-v(spot_y))**2)*v(right))
blight_y1  y1  0  i = quarter*v(ipk)*(
+ exp(-spread*(0.75-v(spot_y))**2)*v(left) + exp(-spread*(1.25-v(spot_y))**2)*v(right))
blight_y2  y2  0  i = quarter*v(ipk)*(
+ exp(-spread*(1.75-v(spot_y))**2)*v(left) + exp(-spread*(2.25-v(spot_y))**2)*v(right))
blight_y3  y3  0  i = quarter*v(ipk)*(
+ exp(-spread*(2.75-v(spot_y))**2)*v(left) + exp(-spread*(3.25-v(spot_y))**2)*v(right))
blight_y4  y4  0  i = quarter*v(ipk)*(
+ exp(-spread*(3.75-v(spot_y))**2)*v(left) + exp(-spread*(4.25-v(spot_y))**2)*v(right))
blight_y5  y5  0  i = quarter*v(ipk)*(
+ exp(-spread*(4.75-v(spot_y))**2)*v(left) + exp(-spread*(5.25-v(spot_y))**2)*v(right))
blight_y6  y6  0  i = quarter*v(ipk)*(
+ exp(-spread*(5.75-v(spot_y))**2)*v(left) + exp(-spread*(6.25-v(spot_y))**2)*v(right))
blight_y7  y7  0  i = quarter*v(ipk)*(
+ exp(-spread*(6.75-v(spot_y))**2)*v(left) + exp(-spread*(7.25-v(spot_y))**2)*v(right))
blight_y8  y8  0  i = quarter*v(ipk)*(
+ exp(-spread*(7.75-v(spot_y))**2)*v(left) + exp(-spread*(8.25-v(spot_y))**2)*v(right))
blight_y9  y9  0  i = quarter*v(ipk)*(
+ exp(-spread*(8.75-v(spot_y))**2)*v(left) + exp(-spread*(9.25-v(spot_y))**2)*v(right))
blight_y10 y10 0  i = quarter*v(ipk)*(
+ exp(-spread*(9.75-v(spot_y))**2)*v(left) + exp(-spread*(10.25-v(spot_y))**2)*v(right))
blight_y11 y11 0  i = quarter*v(ipk)*(
+ exp(-spread*(10.75-v(spot_y))**2)*v(left) + exp(-spread*(11.25-v(spot_y))**2)*v(right))
blight_y12 y12 0  i = quarter*v(ipk)*(
+ exp(-spread*(11.75-v(spot_y))**2)*v(left) + exp(-spread*(12.25-v(spot_y))**2)*v(right))
blight_y13 y13 0  i = quarter*v(ipk)*(
+ exp(-spread*(12.75-v(spot_y))**2)*v(left) + exp(-spread*(13.25-v(spot_y))**2)*v(right))
blight_y14 y14 0  i = quarter*v(ipk)*(
+ exp(-spread*(13.75-v(spot_y))**2)*v(left) + exp(-spread*(14.25-v(spot_y))**2)*v(right))
blight_y15 y15 0  i = quarter*v(ipk)*(
+ exp(-spread*(14.75-v(spot_y))**2)*v(left) + exp(-spread*(15.25-v(spot_y))**2)*v(right))

* column lines: top-right quarters on top, bottom-left ones on bottom
blight_x0  x0  0  i = quarter*v(ipk)*(
+ exp(-spread*(0.25-v(spot_x))**2)*v(top) + exp(-spread*(-0.25-v(spot_x))**2)*v(bottom))
blight_x1  x1  0  i = quarter*v(ipk)*(
+ exp(-spread*(1.25-v(spot_x))**2)*v(top) + exp(-spread*(0.75-v(spot_x))**2)*v(bottom))
blight_x2  x2  0  i = quarter*v(ipk)*(
+ exp(-spread*(2.25-v(spot_x))**2)*v(top) + exp(-spread*(1.75-v(spot_x))**2)*v(bottom))
blight_x3  x3  0  i = quarter*v(ipk)*(
+ exp(-spread*(3.25-v(spot_x))**2)*v(top) + exp(-spread*(2.75-v(spot_x))**2)*v(bottom))
blight_x4  x4  0  i = quarter*v(ipk)*(
+ exp(-spread*(4.25-v(spot_x))**2)*v(top) + exp(-spread*(3.75-v(spot_x))**2)*v(bottom))
blight_x5  x5  0  i = quarter*v(ipk)*(
+ exp(-spread*(5.25-v(spot_x))**2)*v(top) + exp(-spread*(4.75-v(spot_x))**2)*v(bottom))
blight_x6  x6  0  i = quarter*v(ipk)*(
+ exp(-spread*(6.25-v(spot_x))**2)*v(top) + exp(-spread*(5.75-v(spot_x))**2)*v(bottom))
blight_x7  x7  0  i = quarter*v(ipk)*(
+ exp(-spread*(7.25-v(spot_x))**2)*v(top) + exp(-spread*(6.75-v(spot_x))**2)*v(bottom))
blight_x8  x8  0  i = quarter*v(ipk)*(
+ exp(-spread*(8.25-v(spot_x))**2)*v(top) + exp(-spread*(7.75-v(spot_x))**2)*v(bottom))
blight_x9  x9  0  i = quarter*v(ipk)*(
+ exp(-spread*(9.25-v(spot_x))**2)*v(top) + exp(-spread*(8.75-v(spot_x))**2)*v(bottom))
blight_x10 x10 0  i = quarter*v(ipk)*(
+ exp(-spread*(10.25-v(spot_x))**2)*v(top) + exp(-spread*(9.75-v(spot_x))**2)*v(bottom))
blight_x11 x11 0  i = quarter*v(ipk)*(
+ exp(-spread*(11.25-v(spot_x))**2)*v(top) + exp(-spread*(10.75-v(spot_x))**2)*v(bottom))
blight_x12 x12 0  i = quarter*v(ipk)*(
+ exp(-spread*(12.25-v(spot_x))**2)*v(top) + exp(-spread*(11.75-v(spot_x))**2)*v(bottom))
blight_x13 x13 0  i = quarter*v(ipk)*(
+ exp(-spread*(13.25-v(spot_x))**2)*v(top) + exp(-spread*(12.75-v(spot_x))**2)*v(bottom))
blight_x14 x14 0  i = quarter*v(ipk)*(
+ exp(-spread*(14.25-v(spot_x))**2)*v(top) + exp(-spread*(13.75-v(spot_x))**2)*v(bottom))
blight_x15 x15 0  i = quarter*v(ipk)*(
+ exp(-spread*(15.25-v(spot_x))**2)*v(top) + exp(-spread*(14.75-v(spot_x))**2)*v(bottom))

* ---------------------------------------------------------------------------
* Photodiodes
* ---------------------------------------------------------------------------
xline_x0    0  x0    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x1    0  x1    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x2    0  x2    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x3    0  x3    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x4    0  x4    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x5    0  x5    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x6    0  x6    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x7    0  x7    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x8    0  x8    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x9    0  x9    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x10   0  x10   sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x11   0  x11   sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x12   0  x12   sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x13   0  x13   sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x14   0  x14   sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_x15   0  x15   sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y0    0  y0    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y1    0  y1    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y2    0  y2    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y3    0  y3    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y4    0  y4    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y5    0  y5    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y6    0  y6    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y7    0  y7    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y8    0  y8    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y9    0  y9    sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y10   0  y10   sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y11   0  y11   sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y12   0  y12   sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y13   0  y13   sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y14   0  y14   sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_y15   0  y15   sky130_fd_pr__photodiode  area={line_area} perim={line_perim}
xline_dark  0  dark  sky130_fd_pr__photodiode  area={line_area} perim={line_perim}

* ---------------------------------------------------------------------------
* Wires
* ---------------------------------------------------------------------------
cwire_x0    x0    0  {line_wire}
cwire_x1    x1    0  {line_wire}
cwire_x2    x2    0  {line_wire}
cwire_x3    x3    0  {line_wire}
cwire_x4    x4    0  {line_wire}
cwire_x5    x5    0  {line_wire}
cwire_x6    x6    0  {line_wire}
cwire_x7    x7    0  {line_wire}
cwire_x8    x8    0  {line_wire}
cwire_x9    x9    0  {line_wire}
cwire_x10   x10   0  {line_wire}
cwire_x11   x11   0  {line_wire}
cwire_x12   x12   0  {line_wire}
cwire_x13   x13   0  {line_wire}
cwire_x14   x14   0  {line_wire}
cwire_x15   x15   0  {line_wire}
cwire_y0    y0    0  {line_wire}
cwire_y1    y1    0  {line_wire}
cwire_y2    y2    0  {line_wire}
cwire_y3    y3    0  {line_wire}
cwire_y4    y4    0  {line_wire}
cwire_y5    y5    0  {line_wire}
cwire_y6    y6    0  {line_wire}
cwire_y7    y7    0  {line_wire}
cwire_y8    y8    0  {line_wire}
cwire_y9    y9    0  {line_wire}
cwire_y10   y10   0  {line_wire}
cwire_y11   y11   0  {line_wire}
cwire_y12   y12   0  {line_wire}
cwire_y13   y13   0  {line_wire}
cwire_y14   y14   0  {line_wire}
cwire_y15   y15   0  {line_wire}
cwire_dark  dark  0  {line_wire}

.ends photodiode_array
