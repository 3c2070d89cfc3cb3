device = "nfet_g5v0d10v5"
w = 0.425
l = 0.505
fingers = 2
