# the load's p-tap ring inside an n-tap ring in an n-well band; the inner ring is the one that guards
group = "cells/nfet_load.toml"
expect = "pass"

[[edit]]
outer = "ntap"
net = "VDD"
