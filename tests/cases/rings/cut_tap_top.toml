# a whole tap's length (0.29 um) cut from the top side of the input pair's ring
group = "cells/input_pair.toml"
expect = "is open: its tap has no hole"

[[edit]]
cut = "top"
length = 0.29
