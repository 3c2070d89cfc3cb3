# a mirror ratioed 8 : 9 in one row that is its own mirror image, B's middle pair on the axis
device = "pfet_g5v0d10v5"
w = 1
l = 1
pattern = "DAABBAABBAABBAABBBBBBAABBAABBAABBAAD"

[device_map]
A = { name = "MA", drain = "DA", gate = "G", source = "VDD" }
B = { name = "MB", drain = "DB", gate = "G", source = "VDD" }

[ratio]
A = 8
B = 9
