# two capacitors of two units, both centroids on the array centre
device = "cap_mim_m3_1"
w = 2
l = 2
pattern = "ABDDBA"
dummy_ring = true

[capacitors]
A = { name = "CA", top = "TA" }
B = { name = "CB", top = "TB" }
