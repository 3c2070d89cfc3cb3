# run by make sweep, with --only drc: bench/route_benchmark.py's made-up fields, one of 26 routed nets and
# one of six side-by-side pairs among twelve other nets and two strapped supplies; their pin cells hold no
# device for LVS to match
include = "signoff/vco.limits.toml"
name = "route_sweep"

[library]
cells = ["field", "pairs"]
layout = "build/sweep/route/{cell}/gds/{cell}.gds"
schematic = "build/sweep/route/{cell}/spice/{cell}.spice"
