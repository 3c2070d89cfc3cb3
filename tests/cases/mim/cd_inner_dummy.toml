# Deliberate test bug: cd_array with the dummy between OUTP's units in the second pattern row taken
# out of the GDS, one of the centre column's dummies that lie inside the array
cell = "cells/cd_array.toml"

[expect]
mim_centroid = "dummies: 59 in the spec, 58 found"
mim_neighbours = "OUTP unit at (34140, 45520) nm has no unit on its right"

[[edit]]
remove = { row = 2, column = 7 }
