position: spot sweep
.param ipeak=100p
.param trecover={8m + 1.2n/ipeak*1m}
.end
