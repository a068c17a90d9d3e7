set divider(top_units) 12
set divider(bottom_units) many
set divider(dummies) 2
set divider(w_um) 0.5
set divider(l_um) 20
