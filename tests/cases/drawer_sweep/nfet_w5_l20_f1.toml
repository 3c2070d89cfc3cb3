device = "nfet_g5v0d10v5"
w = 5
l = 20
fingers = 1
