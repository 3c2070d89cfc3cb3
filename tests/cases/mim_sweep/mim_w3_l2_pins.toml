# one capacitor of four units in its ring, with met2 pins for the router
device = "cap_mim_m3_1"
w = 3
l = 2
pattern = "AA/AA"
dummy_ring = true
met2_pins = true

[capacitors]
A = { name = "CA", top = "TA" }
