codesweep: winner count against the DAC code
.param reference=8.0
.end
