# the corner crossings that CI leaves out, run outside CI with signoff sim on ring_vco's reduced extraction
include = "signoff/vco.limits.toml"
name = "crossings"

[library]
cells = ["ring_vco"]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "ring_vco"
schematic = "build/schematic/ring_vco.spice"
parasitics = "c"
extracted = "build/reduced/ring_vco.spice"

[[bench]]
name = "tune"
deck = "bench/tune.sp"
post = ".venv/bin/python bench/tune_post.py"
may_fail = ["t_first", "t_sixth", "dmax", "dmin"]

[[bench]]
name = "powerdown"
deck = "bench/powerdown.sp"
post = ".venv/bin/python bench/powerdown_post.py"

[[corner]]
name = "ss_cold_low"
process = "ss"
vdd = 2.8
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff_hot_low"
process = "ff"
vdd = 2.8
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ss_hot_low_caplow"
process = "ss"
vdd = 2.8
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "ff_cold_high_caphigh"
process = "ff"
vdd = 3.6
temp = -20
res = "high"
cap = "high"
