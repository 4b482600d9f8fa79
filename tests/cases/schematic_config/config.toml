# A library configuration for tests/cli/test_schematic_config.sh: two
# corners (one with params), two cells, the kit in the file itself.
kind = "cells"
kit = "ihp-sg13g2"

[library]
cells = ["bias", "ringend"]
verilog = "verilog/{cell}.v"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.6
temp = 27
hbt = "typ"
lib = ["lib/bexlay_tt.lib"]

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.44
temp = 125
hbt = "wcs"
params = { vx = 0.5 }
lib = ["lib/bexlay_ss_hot.lib"]

[[bench]]
name = "headroom"
deck = "benches/headroom.sp"
post = "python3 scripts/headroom_post.py"
as_printed = ["vbc_fwd_max"]
