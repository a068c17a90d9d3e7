set comp(rz_units) 45
set divider(top_units) 5
set divider(bottom_units) 4
set divider(dummies) 3
set divider(w_um) 0.5
set divider(l_um) 20
