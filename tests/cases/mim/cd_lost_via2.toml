# Deliberate test bug: cd_array with the via2 under OUTN's met2 pin taken out of the GDS, the bar that
# lies outermost, beside the shield.
cell = "cells/cd_array.toml"

[expect]
mim_centroid = "OUTN: the spec asks for met2 pins, and the top plate reaches no met2"
mim_neighbours = "pass"

[[edit]]
drop_via2 = "OUTN"
