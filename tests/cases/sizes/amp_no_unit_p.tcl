set amp(tail_units) 8
set amp(sink_units) 5
set amp(mirror_units) 1
set amp(ncas_w_um) 2.07
set amp(pcas_w_um) 7.37
set amp(cascode_l_um) 1
set bias(unit_n_um) 1.52
set bias(l_um) 2
