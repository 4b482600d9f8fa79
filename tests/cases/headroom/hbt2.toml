# headroom post test: the configuration part that scripts/headroom_post.py
# reads (the cells, and the deck that must instantiate each).
[library]
cells = ["hbt2"]

[[bench]]
name = "headroom"
deck = "tests/cases/headroom/hbt2.sp"
