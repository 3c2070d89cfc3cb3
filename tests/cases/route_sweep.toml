# run by make sweep, with --only drc: bench/route_benchmark.py's made-up field of 26 routed nets, whose
# pin cell holds no device for LVS to match
include = "signoff/vco.limits.toml"
name = "route_sweep"

[library]
cells = ["field"]
layout = "build/sweep/route/field/gds/{cell}.gds"
schematic = "build/sweep/route/field/spice/{cell}.spice"
