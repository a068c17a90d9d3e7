# CORE
set core(unit_a) 0.42e-6          ;# branch current at tt, 25 C
set core(ratio) 16                ;# N, branch B's units over branch A's
set core(copies) 3                ;# mirror copies into vbg
set core(divider_share) 0.5       ;# of the vbg current, at tt, 25 C

# MIRROR
set mirror(l_um) 20
set mirror(gm_id) 5
set mirror(cascode_l_um) 2
set mirror(cascode_w_l) 2

# ERROR AMPLIFIER
set ota(tail) 0.25                ;# tail copy over the branch current
set ota(pair_l_um) 20
set ota(pair_w_l) 2
set ota(load_l_um) 80
set ota(load_gm_id) 8
set ota(driver_l_um) 4
set ota(driver_w_l) 0.5
set ota(cc_f) 1.2e-12

# IBIAS
set bias(tail) 0.25
set bias(pair_l_um) 4
set bias(pair_w_l) 1
set bias(load_l_um) 4
set bias(load_w_l) 0.5
set bias(pass_l_um) 2
set bias(pass_w_l) 2
set bias(cc_f) 0.6e-12

# START-UP
set startup(stack) 16
set startup(w_um) 0.3
set startup(l_um) 20
set startup(detect_l_um) 20
set startup(detect_w_l) 1
set startup(switch_l_um) 1
set startup(switch_w_l) 1
set startup(kick_f) 0.6e-12

# OUTPUT
set output(filter) rc
