# interleaved columns, joined A from the top and B from the bottom
device = "cap_mim_m3_1"
w = 2
l = 2
pattern = "ABABBABA/ABABBABA"
dummy_ring = true

[capacitors]
A = { name = "CA", top = "TA" }
B = { name = "CB", top = "TB" }
