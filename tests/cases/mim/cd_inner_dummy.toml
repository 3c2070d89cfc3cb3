# Deliberate test bug: cd_array with the first of stage 3's middle-row dummies taken out of the GDS,
# one of the four dummies that lie inside the array
cell = "cells/cd_array.toml"

[expect]
mim_centroid = "dummies: 46 in the spec, 45 found"
mim_neighbours = "n2p unit at (22760, 22760) nm has no unit on its right"

[[edit]]
remove = { row = 4, column = 5 }
