# OUTP branches on met1 where OUTN turns up to met2, 3.68 um and one via each
passes = true
pairs = [["OUTP", "OUTN"]]

[nets]
OUTP = [[["met1", 0, 4], ["met1", 4, 4]], [["met1", 2, 4], ["met1", 2, 8], ["met2", 2, 8]]]
OUTN = [["met1", 8, 4], ["met1", 12, 4], ["met2", 12, 4], ["met2", 12, 8]]
