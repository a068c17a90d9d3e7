# test sizes for tests/compare.test
set predict(ss_hot,0.001,1e-06,undershoot_mv) 100.0
