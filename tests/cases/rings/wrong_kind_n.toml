# the load's ring drawn as an n-tap in an n-well of its own, around nFETs
group = "cells/nfet_load.toml"
expect = "but ntap rings guard p diffusion"

[[edit]]
swap = true
