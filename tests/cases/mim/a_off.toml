# centred.toml with A's right unit swapped into the dummy slot two places to its left, which
# moves A's centroid one unit pitch off the centre and leaves B's on it
device = "cap_mim_m3_1"
w = 2
l = 2
pattern = "ABDABD"
dummy_ring = true

[capacitors]
A = { name = "CA", top = "TA" }
B = { name = "CB", top = "TB" }
