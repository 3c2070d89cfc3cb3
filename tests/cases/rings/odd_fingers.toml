# three fingers, ending on a drain strip
group = "tests/cases/ring_sweep/ring_pfet_w1p235_l0p55_f3.toml"
expect = "pass"
