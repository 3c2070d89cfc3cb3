# one least unit in its ring, with met2 pins for the router
device = "cap_mim_m3_1"
w = 1.25
l = 1
pattern = "A"
dummy_ring = true
met2_pins = true

[capacitors]
A = { name = "CA", top = "TA" }
