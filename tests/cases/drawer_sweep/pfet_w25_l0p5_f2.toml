device = "pfet_g5v0d10v5"
w = 25
l = 0.5
fingers = 2
