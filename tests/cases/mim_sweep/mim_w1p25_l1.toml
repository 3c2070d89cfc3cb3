# the least unit that the drawer takes: W 1.25 um for a strip and a tie side by side, L at capm.1
device = "cap_mim_m3_1"
w = 1.25
l = 1
pattern = "ABBA/ABBA"
dummy_ring = true

[capacitors]
A = { name = "CA", top = "TA" }
B = { name = "CB", top = "TB" }
