set bias(unit_p_um) 4.75
set bias(unit_n_um) 1.52
set bias(l_um) 2
set buffer(w_um) 20
set buffer(l_um) {0.5
