# an nFET pair in two rows with its source on a tail, inside a p-tap ring on VSS
device = "nfet_g5v0d10v5"
w = 1
l = 1
pattern = "DAABBD/DBBAAD"
ring = { kind = "ptap", net = "VSS" }

[device_map]
A = { name = "MA", drain = "OUTN", gate = "INP", source = "TAIL" }
B = { name = "MB", drain = "OUTP", gate = "INN", source = "TAIL" }
