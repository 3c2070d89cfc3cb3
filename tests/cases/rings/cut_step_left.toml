# one grid step of tap cut from the middle of the load ring's left side
group = "cells/nfet_load.toml"
expect = "is open: its tap has no hole"

[[edit]]
cut = "left"
length = 0.005
