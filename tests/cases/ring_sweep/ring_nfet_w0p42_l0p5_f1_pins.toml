# the smallest device in a p-tap ring, its pins on met2 across the ring
device = "nfet_g5v0d10v5"
w = 0.42
l = 0.5
fingers = 1
ring = { kind = "ptap", net = "VSS" }
met2_pins = true
