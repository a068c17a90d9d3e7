set adapt(units) 16
set adapt(sense_w_um) 70
set adapt(sense_l_um) 0.3
set bias(unit_p_um) 4.75
set bias(unit_n_um) 1.52
set bias(l_um) 2
