# Deliberate test bug: mim_demo with the via2 under TA's met2 pin taken out of the GDS, so that TA's
# bar reaches no met2.
cell = "cells/mim_demo.toml"

[expect]
mim_centroid = "TA: the spec asks for met2 pins, and the top plate reaches no met2"
mim_neighbours = "pass"

[[edit]]
drop_via2 = "TA"
