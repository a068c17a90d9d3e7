# KILDA bandgap specification (IHP SG13G2). npn13G2 bandgap that supplies the LDO's 0.6 V reference and its 2 uA bias, VIN 3.0 V to 3.6 V, -40 C to 85 C.
kind = "analog"
kit = "ihp-sg13g2"

# CORNERS
# the two crossings set the resistors against the transistors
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
hbt = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.6
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ss_cold_lowres"
process = "ss"
vdd = 3.0
temp = -40
res = "bcs"
cap = "bcs"
hbt = "wcs"

[[corner]]
name = "ff_hot_highres"
process = "ff"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"
hbt = "bcs"

# BINDING ROWS
[[spec]]
name = "vref_mismatch"
figure = "op.vref_v"
cell = "bandgap"
min = 0.588
max = 0.612
unit = "V"
about = "reference over 40 mismatch samples"
samples = 40
corners = ["tt"]
reason = "mismatch samples are drawn at the typical corner"
at = {temp = [-40, 25, 85]}

[[spec]]
name = "temperature_coefficient"
figure = "tc.tc_ppm"
cell = "bandgap"
max = 50
unit = "ppm/C"
about = "box method over -40 C to 85 C, from one temperature sweep at each corner's process and supply"

[[spec]]
name = "bias_current"
figure = "op.ibias_ua"
cell = "bandgap"
min = 1.6
max = 2.4
unit = "uA"
about = "current sunk from the LDO's ibias pin held at vin minus 1 V"
at = {temp = [-40, 25, 85]}

[[spec]]
name = "supply_current"
figure = "op.iq_ua"
cell = "bandgap"
max = 5
unit = "uA"
about = "vin current of the bandgap, its ibias output not counted"
at = {temp = [-40, 25, 85]}

[[spec]]
name = "psrr_10k"
figure = "psrr.psrr10k_db"
cell = "bandgap"
min = 72
unit = "dB"
about = "vin ripple to vref at 10 kHz, vref loaded by the LDO's input gate"

[[spec]]
name = "psrr_1m"
figure = "psrr.psrr1m_db"
cell = "bandgap"
min = 40
unit = "dB"
about = "vin ripple to vref at 1 MHz, vref loaded by the LDO's input gate"

[[spec]]
name = "startup"
figure = "startup.settle_us"
cell = "bandgap"
max = 100
unit = "us"
about = "from vin reaching 3.0 V to vref within 1 percent of its final value, starting from the zero-current state; zero when vref has settled first"
at = {ramp = ["10u", "1m"]}

[[spec]]
name = "startup_mismatch"
figure = "startup.settle_us"
cell = "bandgap"
max = 100
unit = "us"
about = "start-up over 40 mismatch samples with the slow ramp"
samples = 40
corners = ["tt"]
reason = "mismatch samples are drawn at the typical corner"
at = {ramp = ["1m"]}

# STRETCH ROWS
[[spec]]
name = "temperature_coefficient_20"
figure = "tc.tc_ppm"
cell = "bandgap"
max = 20
unit = "ppm/C"
stretch = true

[[spec]]
name = "supply_current_3"
figure = "op.iq_ua"
cell = "bandgap"
max = 3
unit = "uA"
stretch = true
at = {temp = [-40, 25, 85]}

[[spec]]
name = "psrr_10k_80"
figure = "psrr.psrr10k_db"
cell = "bandgap"
min = 80
unit = "dB"
about = "vin ripple to vref at 10 kHz, with room for the LDO's own rejection"
stretch = true

[[spec]]
name = "noise"
figure = "noise.noise_uvrms"
cell = "bandgap"
max = 50
unit = "uV"
about = "integrated vref noise, 10 Hz to 100 kHz"
stretch = true

[[spec]]
name = "area"
figure = "bandgap.area_um2"
unit = "um2"
stretch = true
