# run by make sweep, with --only drc,lvs
include = "signoff/vco.limits.toml"
name = "ring_sweep"

[library]
cells = ["ring_nfet_rows", "ring_nfet_w0p42_l0p5_f1", "ring_pfet_rows_vbn", "ring_pfet_w1p235_l0p55_f3", "ring_pfet_w20_l0p5_f1_vbn", "ring_pfet_w25_l0p5_f2",
         "ring_nfet_w0p42_l0p5_f1_pins", "ring_pfet_w1p235_l0p55_f3_pins"]
layout = "build/sweep/gds/{cell}.gds"
schematic = "build/sweep/spice/{cell}.spice"
