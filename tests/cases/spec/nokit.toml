kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 25

[[spec]]
name = "quiescent"
max = 50
at = {iload = ["0", "1m"]}
