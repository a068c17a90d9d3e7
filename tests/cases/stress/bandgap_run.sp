bandgap stress test deck (never simulated; tests/stress.test reads its xdut line)
xdut vin 0 vref ibias bandgap
.end
