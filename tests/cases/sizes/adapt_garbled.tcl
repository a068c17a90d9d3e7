set adapt(units) 16
set adapt(sense_w_um [expr
