device = "nfet_g5v0d10v5"
w = 1.235
l = 0.55
fingers = 3
