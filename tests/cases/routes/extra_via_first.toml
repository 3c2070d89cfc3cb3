# equal lengths, but OUTP ends on a via down to met1
passes = false
says = "cut counts 3 and 2 differ"
pairs = [["OUTP", "OUTN"]]

[nets]
OUTP = [["met2", 2, 8], ["met2", 2, 4], ["met1", 2, 4], ["met1", 0, 4], ["met2", 0, 4], ["met2", 0, 0], ["met1", 0, 0]]
OUTN = [["met2", 8, 8], ["met2", 8, 4], ["met1", 8, 4], ["met1", 10, 4], ["met2", 10, 4], ["met2", 10, 0]]
