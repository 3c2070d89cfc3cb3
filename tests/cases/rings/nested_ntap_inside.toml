# the pair's n-tap ring inside a p-tap ring; the inner ring is the one that guards
group = "cells/pfet_pair.toml"
expect = "pass"

[[edit]]
outer = "ptap"
net = "VSS"
