set comp(rz_units) 0
set divider(w_um) 0.5
set divider(l_um) 20
