# one grid step of tap cut from the middle of the load ring's right side
group = "cells/nfet_load.toml"
expect = "is open: its tap has no hole"

[[edit]]
cut = "right"
length = 0.005
