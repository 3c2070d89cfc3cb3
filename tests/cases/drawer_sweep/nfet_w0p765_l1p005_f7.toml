device = "nfet_g5v0d10v5"
w = 0.765
l = 1.005
fingers = 7
