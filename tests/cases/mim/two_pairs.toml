# two pairs of capacitors, each capacitor with a unit in every column, point-symmetric, in a dummy ring
device = "cap_mim_m3_1"
w = 4.85
l = 4.85
pattern = "ACBCBE/BEAEAC/CAEAEB/EBCBCA"
dummy_ring = true
bottom = "VSS"
met2_pins = true
pairs = [["P1", "N1"], ["P2", "N2"]]

[capacitors]
A = { name = "C1P", top = "P1" }
B = { name = "C1N", top = "N1" }
C = { name = "C2P", top = "P2" }
E = { name = "C2N", top = "N2" }
