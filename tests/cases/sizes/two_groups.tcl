set pass(fingers) 33
set pass(w_um) 200
set pass(l_um) 0.5
