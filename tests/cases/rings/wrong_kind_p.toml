# the pair's ring drawn as a p-tap, with the n-well cut back to its hole, around pFETs
group = "cells/pfet_pair.toml"
expect = "but ptap rings guard n diffusion"

[[edit]]
swap = true
