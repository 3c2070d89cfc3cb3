# Deliberate test bug: mim_demo drawn from ABBB, so that TA's right unit belongs to TB, beside the
# record and netlist of ABBA. Every unit keeps its four neighbours.
cell = "cells/mim_demo.toml"

[expect]
mim_centroid = "TB: 2 units in the spec, 3 found"
mim_neighbours = "pass"

[[edit]]
drawn = { pattern = "ABBB", ratio = { A = 1, B = 3 } }
