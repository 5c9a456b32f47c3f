* medring prbs_ffe: core active, two PRBS7 periods, EQP = EQN = the run's weight
.param weight={eq}
.include $ROOT/benches/prbs.inc
