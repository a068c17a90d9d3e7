set divider(top_units) 2.5
set divider(bottom_units) 12
set divider(dummies) 2
set divider(w_um) 0.5
set divider(l_um) 20
