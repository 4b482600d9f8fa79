# The [[cell]] verilog replaces the [library] one.
[library]
cells = ["tcell"]
verilog = "verilog/none_{cell}.v"
[[cell]]
name = "tcell"
verilog = "verilog/{cell}.v"
[[corner]]
name = "tt"
vdd = 1.6
temp = 27
