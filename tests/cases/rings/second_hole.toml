# a bar of tap across the input pair's ring, between its two rows
group = "cells/input_pair.toml"
expect = "has 2 holes, where a ring has one"

[[edit]]
bar = true
