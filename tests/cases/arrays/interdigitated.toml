# one row, each device four fingers in two pairs placed symmetrically
device = "nfet_g5v0d10v5"
w = 0.42
l = 0.5
pattern = "DAABBBBAAD"

[device_map]
A = { name = "MA", drain = "DA", gate = "GA", source = "S" }
B = { name = "MB", drain = "DB", gate = "GB", source = "S" }
