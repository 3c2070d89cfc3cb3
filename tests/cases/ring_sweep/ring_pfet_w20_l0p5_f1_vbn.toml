# a source follower as MS1 is drawn, with its n-well and ring on VBN
device = "pfet_g5v0d10v5"
w = 20
l = 0.5
fingers = 1
ring = { kind = "ntap", net = "VBN" }
