# each net a cross on met2 with a via down from the top of its upright, mirror images
passes = true
pairs = [["OUTP", "OUTN"]]

[nets]
OUTP = [[["met2", 2, 0], ["met2", 2, 6], ["met1", 2, 6]], [["met2", 0, 3], ["met2", 4, 3]]]
OUTN = [[["met2", 10, 0], ["met2", 10, 6], ["met1", 10, 6]], [["met2", 12, 3], ["met2", 8, 3]]]
