* medring prbs: core active, two PRBS7 periods, FFE off
.param weight=0
.include $ROOT/benches/prbs.inc
