[library]
cells = ["tcell"]
[[corner]]
name = "tt"
vdd = 1.6
temp = 27
cap = "typ"
[[corner]]
name = "ss_hot"
vdd = 1.44
temp = 125
cap = "wcs"
