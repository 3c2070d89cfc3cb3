# mim_demo as drawn
cell = "cells/mim_demo.toml"

[expect]
mim_centroid = "pass"
mim_neighbours = "pass"
