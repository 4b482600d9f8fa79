[library]
cells = ["txor"]
verilog = "verilog/{cell}.v"
[[corner]]
name = "tt"
vdd = 1.6
temp = 27
[[corner]]
name = "ss"
vdd = 1.44
temp = 125
[[cell]]
name = "txor"
legal = "(A ^ A_N) & (S ^ S_N)"
