kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25

[[spec]]
name = "quiescent"
max = "fifty"
at = {iload = ["0", "1x"]}

[[spec]]
name = "loop_gain"
at = {iload = ["1m"], cout = ["1u"]}
