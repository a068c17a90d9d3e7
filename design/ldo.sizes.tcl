# First sizes, written by hand from doc/pass_sizing.rst until the sizer
# writes this file.

# PASS DEVICE
set pass(fingers) 256    ;# 60 mA at 150 mV overdrive, ss 85 C
set pass(w_um) 200       ;# one finger of layout/leaf/pass_finger.mag
set pass(l_um) 0.45
