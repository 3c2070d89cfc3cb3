device = "pfet_g5v0d10v5"
w = 0.43
l = 3.335
fingers = 1
