# run by make sweep, with --only drc,lvs
include = "signoff/vco.limits.toml"
name = "drawer_sweep"

[library]
cells = ["nfet_w0p425_l0p505_f2", "nfet_w0p42_l0p5_f6", "nfet_w0p765_l1p005_f7", "nfet_w1p235_l0p55_f3", "nfet_w25_l0p5_f2", "nfet_w5_l20_f1", "pfet_w0p425_l0p505_f2", "pfet_w0p42_l0p5_f5", "pfet_w0p43_l3p335_f1", "pfet_w1p235_l0p55_f3", "pfet_w25_l0p5_f2", "pfet_w5_l20_f1"]
layout = "build/sweep/gds/{cell}.gds"
schematic = "build/sweep/spice/{cell}.spice"
