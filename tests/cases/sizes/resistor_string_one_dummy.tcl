set divider(top_units) 12
set divider(bottom_units) 12
set divider(dummies) 1
set divider(w_um) 0.5
set divider(l_um) 20
