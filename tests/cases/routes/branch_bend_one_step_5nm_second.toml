# the turning OUTN one grid step and 5 nm longer, its end drawn 5 nm past the end cap
passes = false
says = "lengths differ by 0.465 um"
pairs = [["OUTP", "OUTN"]]

[nets]
OUTP = [[["met1", 0, 4], ["met1", 4, 4]], [["met1", 2, 4], ["met1", 2, 8], ["met2", 2, 8]]]
OUTN = [["met1", 8, 4], ["met1", 12, 4], ["met2", 12, 4], ["met2", 12, 9]]

[[extra]]
layer = "met2"
box_nm = [5390, 4300, 5650, 4305]
