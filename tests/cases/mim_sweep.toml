# run by make sweep, with --only drc,lvs
include = "signoff/vco.limits.toml"
name = "mim_sweep"

[library]
cells = ["mim_w1p25_l1", "mim_w2_l2_sides", "mim_w30_l30", "mim_w3_l2", "mim_w1p25_l1_pins", "mim_w3_l2_pins",
         "mim_w2_l2_pins_abba", "two_pairs"]
layout = "build/sweep/gds/{cell}.gds"
schematic = "build/sweep/spice/{cell}.spice"
