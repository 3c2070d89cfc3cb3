# the turning OUTN one grid step longer than the branching OUTP, just at the limit
passes = true
pairs = [["OUTP", "OUTN"]]

[nets]
OUTP = [[["met1", 0, 4], ["met1", 4, 4]], [["met1", 2, 4], ["met1", 2, 8], ["met2", 2, 8]]]
OUTN = [["met1", 8, 4], ["met1", 12, 4], ["met2", 12, 4], ["met2", 12, 9]]
