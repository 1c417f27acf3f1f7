line: capacitance and dark current of one array line
* ============================================================================
* line.sp  Capacitance and dark current of one array line
* ============================================================================
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include pixel_array.spice

* ngspice puts gmin across every junction. The default 1 pS adds 0.2 pA at
* 0.21 V, more than a line's dark current at 27 C.
.option gmin=1e-15
.temp 27

* ---------------------------------------------------------------------------
* Conditions
* ---------------------------------------------------------------------------
* 0.21 V is the line's reverse bias under its ring cell's cascode
.param vline=0.21

* ---------------------------------------------------------------------------
* Covered array, line x0 measured, every other line held alike
* ---------------------------------------------------------------------------
vspot_x  spot_x  0  7.5
vspot_y  spot_y  0  7.5
vipk     ipk     0  0

vline    x0      0  dc {vline} ac 1
vrest    rest    0  {vline}

xarray x0 rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest rest rest rest rest rest rest rest rest rest rest rest rest
+ rest rest rest spot_x spot_y ipk photodiode_array

.control
set num_threads=1
op
let dark_pa = -i(vline)*1e12
print dark_pa
ac lin 1 1k 1k
let line_cap_pf = -imag(i(vline))/(2*pi*1e3)*1e12
print line_cap_pf
.endc
.end
