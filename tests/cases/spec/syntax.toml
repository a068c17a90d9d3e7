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

[[spec]]
name = "loop_gain"
figure = "loop.gain_db"
min = 70
at = {iload = ["50m", "1m"], cout = ["4.7u", "1u"]}

[[spec]]
name = "phase_margin"
figure = "loop.pm_deg"
min = 45

[[spec]]
name = "psrr_10k"
figure = "psrr.psrr10k_db"
min = 60

[[spec]]
name = "psrr_1m"
figure = "psrr.psrr1m_db"
min = 30 dB

[[spec]]
name = "undershoot"
figure = "loadstep.undershoot_mv"
max = 50

[[spec]]
name = "quiescent"
figure = "dc.iq_ua"
max = 50
at = {iload = ["0", "2m"]}

[[spec]]
name = "vout"
figure = "dc.vout_v"
min = 0.97
max = 1.03
