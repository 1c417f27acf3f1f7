logic: calibration logic around the channel model
* ============================================================================
* logic.sp  Calibration logic around the channel model
* ============================================================================
* bench/logic/run.py puts the model in place of the channel and adds the
* analysis. tpull and tpull_end lie past the run unless a case sets them.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../design/speckcentroid.spice
.include ../photodiode.spice
.include ../harness.spice
.include ../logic.spice

* ---------------------------------------------------------------------------
* Supply
* ---------------------------------------------------------------------------
vsup   vdd   0  {vdd}

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
.param vdd=1.8
.param treset=0.5m clock_pulses=56
.param tpull=1 tpull_end=2
.param spot=8.0 ipeak=1000

* ---------------------------------------------------------------------------
* Reference beam
* ---------------------------------------------------------------------------
vspot  spot  0  {spot}
vipk   ipk   0  {ipeak}

* ---------------------------------------------------------------------------
* Reset pulled low from tpull to tpull_end
* ---------------------------------------------------------------------------
* The switch shorts rst_n behind the 1 kOhm of logic.spice, so the reset
* source itself keeps its single release.
vpull  pull  0  pwl(0 0 {tpull} 0 {tpull+1u} {vdd} {tpull_end} {vdd} {tpull_end+1u} 0)
spull  rst_n 0  pull 0  reset_pull
.model reset_pull sw(vt={0.5*vdd} vh=0 ron=1 roff=1e12)
