# the load's ring with its met1 label taken away
group = "cells/nfet_load.toml"
expect = "is on no labelled net"

[[edit]]
unlabel = true
