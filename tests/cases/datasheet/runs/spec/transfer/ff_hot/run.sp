transfer: spot stepped across one pixel after power-up calibration
.param reference=7.5
.end
