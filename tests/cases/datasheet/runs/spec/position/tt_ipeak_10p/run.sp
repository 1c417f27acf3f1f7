position: spot positions across the array
.param ipeak=10p
.param ipeak=100p
.param reference=8.0
.param trecover={8m + 1.2n/ipeak*1m}
.param ipeak=10p
.end
