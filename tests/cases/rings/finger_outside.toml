# a finger of the load's group placed beside its ring instead of inside it
group = "cells/nfet_load.toml"
expect = "n diffusion at (13.07, 0) um lies outside every ring"

[[edit]]
stray = true
