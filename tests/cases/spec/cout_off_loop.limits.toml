# Copy of signoff/ldo.limits.toml whose psrr_1m row has a C_out (2.2 uF) that the loop_gain row lacks
kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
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

# BINDING ROWS
[[spec]]
name = "loop_gain"
figure = "loop.gain_db"
cell = "ldo"
min = 70
unit = "dB"
about = "DC loop gain"
at = {iload = ["1m", "10m", "50m"], cout = ["1u", "4.7u"]}

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
cell = "ldo"
min = 45
unit = "deg"
about = "phase margin"
at = {iload = ["1m", "10m", "50m"], cout = ["1u", "4.7u"]}

[[spec]]
name = "psrr_10k"
figure = "psrr.psrr10k_db"
cell = "ldo"
min = 60
unit = "dB"
about = "supply rejection at 10 kHz"
at = {iload = ["1m", "10m", "50m"], cout = ["1u", "4.7u"]}

[[spec]]
name = "psrr_1m"
figure = "psrr.psrr1m_db"
cell = "ldo"
min = 30
unit = "dB"
about = "supply rejection at 1 MHz"
at = {iload = ["1m", "10m", "50m"], cout = ["1u", "2.2u"]}

[[spec]]
name = "undershoot"
figure = "loadstep.undershoot_mv"
cell = "ldo"
max = 50
unit = "mV"
about = "undershoot for a 1 mA to 50 mA load step with a 1 us edge"
at = {cout = ["1u", "4.7u"]}

[[spec]]
name = "quiescent"
figure = "dc.iq_ua"
cell = "ldo"
max = 50
unit = "uA"
about = "vin current less load current, at no load and at the lightest load"
at = {iload = ["0", "1m"]}

[[spec]]
name = "vout"
figure = "dc.vout_v"
cell = "ldo"
min = 1.164
max = 1.236
unit = "V"
about = "output voltage within 3 percent of 1.2 V with an exact reference"
at = {iload = ["1m", "10m", "50m"]}

[[spec]]
name = "vout_mismatch"
figure = "dc.vout_v"
cell = "ldo"
min = 1.164
max = 1.236
unit = "V"
about = "output voltage over 40 mismatch samples"
samples = 40
corners = ["tt"]
reason = "mismatch samples are drawn at the typical corner"
at = {iload = ["1m", "50m"]}

# STRETCH ROWS
[[spec]]
name = "phase_margin_60"
figure = "loop.pm_deg"
cell = "ldo"
min = 60
unit = "deg"
stretch = true
at = {iload = ["1m", "10m", "50m"], cout = ["1u", "4.7u"]}

[[spec]]
name = "ugf_3m"
figure = "loop.ugf_hz"
cell = "ldo"
min = 3e6
unit = "Hz"
about = "loop unity-gain frequency"
stretch = true
at = {iload = ["1m", "10m", "50m"], cout = ["1u", "4.7u"]}

[[spec]]
name = "psrr_10k_65"
figure = "psrr.psrr10k_db"
cell = "ldo"
min = 65
unit = "dB"
stretch = true
at = {iload = ["1m", "10m", "50m"], cout = ["1u", "4.7u"]}

[[spec]]
name = "psrr_dip"
figure = "psrr.dip_db"
cell = "ldo"
max = 0
unit = "dB"
about = "rejection lost to a dip between UGF/3 and 3 UGF"
stretch = true
at = {iload = ["1m", "10m", "50m"], cout = ["1u", "4.7u"]}

[[spec]]
name = "overshoot"
figure = "loadstep.overshoot_mv"
cell = "ldo"
max = 50
unit = "mV"
about = "overshoot when the load falls from 50 mA to 1 mA in 1 us"
stretch = true
at = {cout = ["1u", "4.7u"]}

[[spec]]
name = "line_transient"
figure = "linestep.line_mv"
cell = "ldo"
unit = "mV"
about = "largest excursion for 0.3 V vin steps in 1 us"
stretch = true
at = {iload = ["1m", "50m"], cout = ["1u", "4.7u"]}

[[spec]]
name = "startup_time"
figure = "startup.startup_us"
cell = "ldo"
unit = "us"
about = "from the start of the vin ramp to vout within 2 percent"
stretch = true
at = {iload = ["1m", "50m"], cout = ["1u", "4.7u"]}

[[spec]]
name = "startup_overshoot"
figure = "startup.startup_overshoot_mv"
cell = "ldo"
max = 60
unit = "mV"
stretch = true
at = {iload = ["1m", "50m"], cout = ["1u", "4.7u"]}

[[spec]]
name = "ground_current"
figure = "dc.ground_ua"
cell = "ldo"
unit = "uA"
about = "vin current less load current at load"
stretch = true
at = {iload = ["10m", "50m"]}

[[spec]]
name = "area"
figure = "ldo.area_um2"
unit = "um2"
stretch = true
