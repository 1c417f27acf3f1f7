calib: power-up calibration against the reference beam
.param reference=8.0
.end
