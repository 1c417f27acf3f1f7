typ: one spot after power-up calibration
.param spot=7.4 ipeak=100p
.param tmeas=5m
.param reference=7.5
.end
