# The kit comes from the included file (as signoff/bexlay.toml's does).
include = "tests/cases/schematic_config/limits.toml"

[library]
cells = ["bias", "ringend"]

[[corner]]
name = "tt"
vdd = 1.6
temp = 27
lib = ["lib/bexlay_tt.lib"]
