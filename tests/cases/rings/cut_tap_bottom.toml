# a whole tap's length cut from the bottom side of the pair's ring, under its label
group = "cells/pfet_pair.toml"
expect = "is open: its tap has no hole"

[[edit]]
cut = "bottom"
length = 0.29
