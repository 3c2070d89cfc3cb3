# Deliberate test bug: cd_array with the dummy between OUTP's units in the first pattern row taken
# out of the GDS, one of the centre column's dummies that lie inside the array
cell = "cells/cd_array.toml"

[expect]
mim_centroid = "dummies: 53 in the spec, 52 found"
mim_neighbours = "OUTP unit at (34140, 39830) nm has no unit on its right"

[[edit]]
remove = { row = 1, column = 7 }
