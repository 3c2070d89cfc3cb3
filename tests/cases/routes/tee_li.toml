# each net a T on li1 with an mcon up from one end of its bar, mirror images
passes = true
pairs = [["OUTP", "OUTN"]]

[nets]
OUTP = [[["li", 0, 0], ["li", 4, 0], ["met1", 4, 0]], [["li", 2, 0], ["li", 2, 3]]]
OUTN = [[["li", 12, 0], ["li", 8, 0], ["met1", 8, 0]], [["li", 10, 0], ["li", 10, 3]]]
