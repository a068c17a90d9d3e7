set bias(reference_units) 2
set bias(unit_p_um {4.75
