# each net a T on met1 with a via up from the end of its stem, mirror images
passes = true
pairs = [["OUTP", "OUTN"]]

[nets]
OUTP = [[["met1", 0, 4], ["met1", 4, 4]], [["met1", 2, 4], ["met1", 2, 8], ["met2", 2, 8]]]
OUTN = [[["met1", 12, 4], ["met1", 8, 4]], [["met1", 10, 4], ["met1", 10, 8], ["met2", 10, 8]]]
