set amp(input_units) 4
set amp(input_unit_w_um) 10
set amp(input_l_um) 1
