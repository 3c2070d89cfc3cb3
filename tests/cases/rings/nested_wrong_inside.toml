# the pair's ring drawn as a p-tap inside a good n-tap ring; the inner ring is still the wrong kind
group = "cells/pfet_pair.toml"
expect = "but ptap rings guard n diffusion"

[[edit]]
swap = true

[[edit]]
outer = "ntap"
net = "VDD"
