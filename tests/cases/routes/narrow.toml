# a 0.2 um wide met1 spur on OUTN, which is no wire that the router draws
passes = false
says = "is not 260 nm wide"
pairs = [["OUTP", "OUTN"]]

[nets]
OUTP = [["met2", 2, 8], ["met2", 2, 4], ["met1", 2, 4], ["met1", 0, 4], ["met2", 0, 4], ["met2", 0, 0]]
OUTN = [["met2", 8, 8], ["met2", 8, 4], ["met1", 8, 4], ["met1", 10, 4], ["met2", 10, 4], ["met2", 10, 0]]

[[extra]]
layer = "met1"
box_nm = [3840, 1970, 4040, 2400]
