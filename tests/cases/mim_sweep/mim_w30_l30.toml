# the largest unit that the drawer takes
device = "cap_mim_m3_1"
w = 30
l = 30
pattern = "ABBA/ABBA"
dummy_ring = true

[capacitors]
A = { name = "CA", top = "TA" }
B = { name = "CB", top = "TB" }
