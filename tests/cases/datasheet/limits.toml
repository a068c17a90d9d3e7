# a small specification for tests/datasheet.test, in the form of signoff/ldo.limits.toml
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"

[[spec]]
name = "loop_gain"
figure = "loop.gain_db"
min = 70
unit = "dB"
about = "DC loop gain"
at = {iload = ["1m", "50m"], cout = ["1u"]}

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45
unit = "deg"
at = {iload = ["1m", "50m"], cout = ["1u"]}

[[spec]]
name = "psrr_10k"
figure = "psrr.psrr10k_db"
min = 60
unit = "dB"
about = "supply rejection at 10 kHz"
at = {iload = ["1m", "50m"], cout = ["1u"]}

[[spec]]
name = "psrr_1m"
figure = "psrr.psrr1m_db"
min = 30
unit = "dB"
at = {iload = ["1m", "50m"], cout = ["1u"]}

[[spec]]
name = "undershoot"
figure = "loadstep.undershoot_mv"
max = 50
unit = "mV"
at = {cout = ["1u"]}

[[spec]]
name = "quiescent"
figure = "dc.iq_ua"
max = 50
unit = "uA"
about = "vin current less load current"
at = {iload = ["0", "1m"]}

[[spec]]
name = "vout"
figure = "dc.vout_v"
min = 1.164
max = 1.236
unit = "V"
at = {iload = ["1m", "50m"]}

[[spec]]
name = "line_transient"
figure = "linestep.line_mv"
unit = "mV"
stretch = true
at = {iload = ["1m"], cout = ["1u"]}
