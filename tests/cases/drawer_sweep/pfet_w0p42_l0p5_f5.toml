device = "pfet_g5v0d10v5"
w = 0.42
l = 0.5
fingers = 5
