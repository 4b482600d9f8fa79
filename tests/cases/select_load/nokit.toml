# The made-up cell nokit at one corner (tests/cli/test_select_load.sh).
[library]
cells = ["nokit"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.6
temp = 27

# BIAS from a source: there is no bias cell to hold it.
[[cell]]
name = "nokit"
ports = "VCC VEE BIAS S0 S0_N S1 S1_N"
bias = { BIAS = "vdd - 0.80" }
