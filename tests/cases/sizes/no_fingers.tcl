set pass(w_um) 200
set pass(l_um) 0.5
