# the same pair on other nets, for a cell with two groups
device = "nfet_g5v0d10v5"
w = 0.42
l = 0.5
pattern = "DABBAD"

[device_map]
A = { name = "MA", drain = "DC", gate = "GC", source = "T" }
B = { name = "MB", drain = "DE", gate = "GE", source = "T" }
