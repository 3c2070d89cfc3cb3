# Deliberate test bug: mim_demo with the via2 under each of the bottom net's met2 pins taken out of the
# GDS, so that the shield and the sheet reach no met2.
cell = "cells/mim_demo.toml"

[expect]
mim_centroid = "bottom plate: the spec asks for met2 pins, and VSS reaches no met2"
mim_neighbours = "pass"

[[edit]]
drop_via2 = "VSS"
