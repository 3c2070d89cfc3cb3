# Deliberate test bug: mim_demo with the capm of the first TA unit taken out of the GDS. The vias
# of TA's strip over it then land on the bottom plate, so the other TA unit reads as a dummy and TB
# alone is left, on the array centre.
cell = "cells/mim_demo.toml"

[expect]
mim_centroid = "TA: 2 units in the spec, none found"
mim_neighbours = "TB unit at (11380, 5690) nm has no unit on its left"

[[edit]]
remove = { row = 1, column = 1 }
