# the smallest device in a p-tap ring
device = "nfet_g5v0d10v5"
w = 0.42
l = 0.5
fingers = 1
ring = { kind = "ptap", net = "VSS" }
