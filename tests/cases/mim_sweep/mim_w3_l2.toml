# a unit longer across than down, so that LVS compares W and L the right way round
device = "cap_mim_m3_1"
w = 3
l = 2
pattern = "ABBA/ABBA"
dummy_ring = true

[capacitors]
A = { name = "CA", top = "TA" }
B = { name = "CB", top = "TB" }
