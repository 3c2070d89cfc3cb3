# centred.toml with B's left unit swapped into the dummy slot two places to its right, which
# moves B's centroid one unit pitch off the centre and leaves A's on it
device = "cap_mim_m3_1"
w = 2
l = 2
pattern = "ADDBBA"
dummy_ring = true

[capacitors]
A = { name = "CA", top = "TA" }
B = { name = "CB", top = "TB" }
