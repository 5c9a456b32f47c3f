* medring model prbs: the core at code 4, 2.5 Gb/s, FFE off, the transistor run that the model is held to
.param rate_gbps=2.5 vl_code=4 weight=0
.include $ROOT/benches/prbs.inc
