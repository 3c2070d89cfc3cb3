* a .subckt with nothing in it
.subckt cell D G S B
.ends cell
