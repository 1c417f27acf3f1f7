* ============================================================================
* photodiode.spice  Lit and covered pixel photodiodes
* ============================================================================
* The kit's n-well junction, 102 um square, is 1.0 pF at 0.21 V reverse bias,
* its operating point at 100 pA.
* The light is a current that the bench computes from the spot position
* (node spot, in pixels) and peak (node ipk, in pA) for a FWHM of 3 px.

.subckt lit_photodiode pd spot ipk index=0
xjunction  0  pd  sky130_fd_pr__photodiode  area=10404 perim=408
blight     pd  0  i = 1e-12*v(ipk)*exp(-4*ln(2)*(index - v(spot))**2/9)
.ends lit_photodiode

.subckt covered_photodiode pd
xjunction  0  pd  sky130_fd_pr__photodiode  area=10404 perim=408
.ends covered_photodiode
