# the load's ring as drawn
group = "cells/nfet_load.toml"
expect = "pass"
