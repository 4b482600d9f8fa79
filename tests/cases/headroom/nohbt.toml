# headroom post test: configuration for nohbt.sp.
[library]
cells = ["noq"]

[[bench]]
name = "headroom"
deck = "tests/cases/headroom/nohbt.sp"
