# two capacitors in one row with met2 pins, A joined from the top and B from the bottom so that no bar nests
device = "cap_mim_m3_1"
w = 2
l = 2
pattern = "ABBA"
dummy_ring = true
met2_pins = true

[capacitors]
A = { name = "CA", top = "TA" }
B = { name = "CB", top = "TB" }
