* ============================================================================
* ring_core.spice  Sixteen ring cells with end dummies
* ============================================================================
.include ring_cell.spice

.subckt ring_core pd0 pd1 pd2 pd3 pd4 pd5 pd6 pd7 pd8 pd9 pd10 pd11 pd12 pd13
+ pd14 pd15 out0 out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11
+ out12 out13 out14 out15 sum vcas vdark vsink vres vdd vss

* ---------------------------------------------------------------------------
* Dummy cells
* ---------------------------------------------------------------------------
* pd at vdd starves the mirror, and c and out at vss leave the flow device
* with no voltage across it
xdummy0  vdd vss vss vss vdd vdummy0 vdummy0 vcas vdark vsink vres vdd vss ring_cell
xdummy1  vdd vss vss vss vdd vdummy1 vdummy1 vcas vdark vsink vres vdd vss ring_cell

* ---------------------------------------------------------------------------
* Ring, closed from cell 15 to cell 0
* ---------------------------------------------------------------------------
xcell0   pd0  c0  c1  out0  sum v0 v0 vcas vdark vsink vres vdd vss ring_cell
xcell1   pd1  c1  c2  out1  sum v1 v1 vcas vdark vsink vres vdd vss ring_cell
xcell2   pd2  c2  c3  out2  sum v2 v2 vcas vdark vsink vres vdd vss ring_cell
xcell3   pd3  c3  c4  out3  sum v3 v3 vcas vdark vsink vres vdd vss ring_cell
xcell4   pd4  c4  c5  out4  sum v4 v4 vcas vdark vsink vres vdd vss ring_cell
xcell5   pd5  c5  c6  out5  sum v5 v5 vcas vdark vsink vres vdd vss ring_cell
xcell6   pd6  c6  c7  out6  sum v6 v6 vcas vdark vsink vres vdd vss ring_cell
xcell7   pd7  c7  c8  out7  sum v7 v7 vcas vdark vsink vres vdd vss ring_cell
xcell8   pd8  c8  c9  out8  sum v8 v8 vcas vdark vsink vres vdd vss ring_cell
xcell9   pd9  c9  c10 out9  sum v9 v9 vcas vdark vsink vres vdd vss ring_cell
xcell10  pd10 c10 c11 out10 sum v10 v10 vcas vdark vsink vres vdd vss ring_cell
xcell11  pd11 c11 c12 out11 sum v11 v11 vcas vdark vsink vres vdd vss ring_cell
xcell12  pd12 c12 c13 out12 sum v12 v12 vcas vdark vsink vres vdd vss ring_cell
xcell13  pd13 c13 c14 out13 sum v13 v13 vcas vdark vsink vres vdd vss ring_cell
xcell14  pd14 c14 c15 out14 sum v14 v14 vcas vdark vsink vres vdd vss ring_cell
xcell15  pd15 c15 c0  out15 sum v15 v15 vcas vdark vsink vres vdd vss ring_cell

.ends ring_core
