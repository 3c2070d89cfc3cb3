# a pFET mirror in two rows whose source, n-well and ring are on VBN
device = "pfet_g5v0d10v5"
w = 2
l = 1
pattern = "DAABBD/DBBAAD"
ring = { kind = "ntap", net = "VBN" }

[device_map]
A = { name = "MA", drain = "XA", gate = "G", source = "VBN" }
B = { name = "MB", drain = "XB", gate = "G", source = "VBN" }
