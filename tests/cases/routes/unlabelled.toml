# equal routes, but OUTN has no label in the top cell
passes = false
says = "no net OUTN is labelled in the top cell"
pairs = [["OUTP", "OUTN"]]
unlabelled = ["OUTN"]

[nets]
OUTP = [["met2", 2, 8], ["met2", 2, 4], ["met1", 2, 4], ["met1", 0, 4], ["met2", 0, 4], ["met2", 0, 0]]
OUTN = [["met2", 8, 8], ["met2", 8, 4], ["met1", 8, 4], ["met1", 10, 4], ["met2", 10, 4], ["met2", 10, 0]]
