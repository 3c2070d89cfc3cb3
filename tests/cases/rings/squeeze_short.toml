# the ring's left side moved in until its hole ends 5 nm short of the diffusion; the check passes, though DRC would not
group = "cells/nfet_load.toml"
expect = "pass"

[[edit]]
squeeze = "left"
overlap = -0.005
