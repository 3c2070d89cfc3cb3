# Deliberate test bug: mim_demo with the ring dummy left of the first TA unit taken out of the GDS.
# DRC passes, LVS drops shorted dummies, and both capacitors keep their centroids.
cell = "cells/mim_demo.toml"

[expect]
mim_centroid = "dummies: 14 in the spec, 13 found"
mim_neighbours = "TA unit at (5690, 5690) nm has no unit on its left"

[[edit]]
remove = { row = 1, column = 0 }
