table: winner counts of the channel model along the search paths
* ============================================================================
* table.sp  Winner counts of the channel model along the search paths
* ============================================================================
* bench/logic/run.py puts the model in place of the channel and adds one
* copy of the harness for each code, with the code that it walks.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/speckcentroid.spice
.include ../photodiode.spice

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
.param vdd=1.8
.param spot=8.0 ipeak=1000

vsup   vdd   0  {vdd}
vspot  spot  0  {spot}
vipk   ipk   0  {ipeak}
