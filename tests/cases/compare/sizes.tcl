# test sizes for tests/compare.test
set target(light_a) 0.001
set predict(ss_hot,0.001,1e-06,undershoot_mv) 100.0
