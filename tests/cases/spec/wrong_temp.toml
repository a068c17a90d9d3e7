kit = "ihp-sg13g2"

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.0
temp = -40

[[spec]]
name = "quiescent"
max = 50
at = {iload = ["0", "1m"]}
