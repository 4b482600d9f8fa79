# nokit at two corners, the heavier (vdd 2.0 V) second.
[library]
cells = ["nokit"]

[[corner]]
name = "light"
process = "tt"
vdd = 1.6
temp = 27

[[corner]]
name = "heavy"
process = "tt"
vdd = 2.0
temp = 27

[[cell]]
name = "nokit"
ports = "VCC VEE BIAS S0 S0_N S1 S1_N"
bias = { BIAS = "vdd - 0.80" }
