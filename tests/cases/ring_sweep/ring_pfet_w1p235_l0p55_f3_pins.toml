# an odd finger count, which ends on a drain strip, in an n-tap ring, its pins on met2 across the ring
device = "pfet_g5v0d10v5"
w = 1.235
l = 0.55
fingers = 3
ring = { kind = "ntap", net = "VDD" }
met2_pins = true
