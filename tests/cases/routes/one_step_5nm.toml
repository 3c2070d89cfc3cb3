# OUTN one grid step and 5 nm longer, its end drawn 5 nm past the end cap
passes = false
says = "lengths differ by 0.465 um"
pairs = [["OUTP", "OUTN"]]

[nets]
OUTP = [["met2", 2, 8], ["met2", 2, 4], ["met1", 2, 4], ["met1", 0, 4], ["met2", 0, 4], ["met2", 0, 0]]
OUTN = [["met2", 8, 8], ["met2", 8, 4], ["met1", 8, 4], ["met1", 10, 4], ["met2", 10, 4], ["met2", 10, -1]]

[[extra]]
layer = "met2"
box_nm = [4470, -625, 4730, -620]
