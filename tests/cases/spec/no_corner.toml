kit = "ihp-sg13g2"

[[spec]]
name = "quiescent"
max = 50
