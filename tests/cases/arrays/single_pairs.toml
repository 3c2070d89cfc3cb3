# two fingers a device, so that moving one finger by 10 nm moves its device's centroid by 5 nm
device = "nfet_g5v0d10v5"
w = 0.42
l = 0.5
pattern = "DABBAD"

[device_map]
A = { name = "MA", drain = "DA", gate = "GA", source = "S" }
B = { name = "MB", drain = "DB", gate = "GB", source = "S" }
