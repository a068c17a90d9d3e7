set pass(fingers) 2.5
set pass(w_um) 200
set pass(l_um) 0.5
