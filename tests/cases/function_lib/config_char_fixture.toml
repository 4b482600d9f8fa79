[library]
cells = ["txor", "tcell"]
verilog = "verilog/{cell}.v"
[[corner]]
name = "tt"
vdd = 1.6
temp = 27
[[cell]]
name = "tcell"
verilog = ""
[[cell]]
name = "txor"
legal = "(A ^ A_N) & (S ^ S_N)"
fixture = "Xfix VCC VEE A S Y tcell"
