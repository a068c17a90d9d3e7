set adapt(filter_units) 13
set divider(w_um) 0.6
set divider(l_um) 20
