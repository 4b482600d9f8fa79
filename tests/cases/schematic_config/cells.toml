# Held-apart [[cell]] entries: tmux with the bias cell as a fixture, and
# tbuf with none.
[[cell]]
name = "tmux"
ports = "VCC VEE BIAS A Y"
levels = { A = ["vdd - 0.45", "vdd - 0.20"] }
bias = { BIAS = "open" }
fixture = "Xbias VCC VEE BIAS bias"

[[cell]]
name = "tbuf"
ports = "VCC VEE A Y"
