[library]
cells = ["tcell"]
[[corner]]
name = "tt"
vdd = 1.6
temp = 27
