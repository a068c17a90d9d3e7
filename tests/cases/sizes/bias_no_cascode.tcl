set bias(reference_units) 2
set bias(unit_p_um) 4.75
set bias(unit_n_um) 1.52
set bias(l_um) 2
set amp(ncas_diode_w_um) 0.53
set amp(pcas_diode_w_um) 2.44
