stress test deck (never simulated; tests/stress.test reads its xdut line)
xdut vin 0 vout vout vref ibias ldo
.end
