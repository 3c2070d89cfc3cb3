# the branching OUTP one grid step and 5 nm longer, its stem drawn 5 nm past the end cap
passes = false
says = "lengths differ by 0.465 um"
pairs = [["OUTP", "OUTN"]]

[nets]
OUTP = [[["met1", 0, 4], ["met1", 4, 4]], [["met1", 2, 4], ["met1", 2, 9], ["met2", 2, 9]]]
OUTN = [["met1", 8, 4], ["met1", 12, 4], ["met2", 12, 4], ["met2", 12, 8]]

[[extra]]
layer = "met1"
box_nm = [790, 4300, 1050, 4305]
