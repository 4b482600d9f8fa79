[library]
cells = ["tcell"]
verilog = "verilog/{cell}.v"
[[corner]]
name = "tt"
vdd = 1.6
temp = 27
