# an nFET pair in two rows
group = "tests/cases/ring_sweep/ring_nfet_rows.toml"
expect = "pass"
