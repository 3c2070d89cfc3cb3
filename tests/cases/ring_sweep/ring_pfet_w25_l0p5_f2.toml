# the widest finger, whose ring alone keeps the diffusion within the latch-up reach
device = "pfet_g5v0d10v5"
w = 25
l = 0.5
fingers = 2
ring = { kind = "ntap", net = "VDD" }
