# the ring's left side moved in until its hole ends 5 nm inside the diffusion
group = "cells/nfet_load.toml"
expect = "n diffusion at (0, 0) um lies outside every ring"

[[edit]]
squeeze = "left"
overlap = 0.005
