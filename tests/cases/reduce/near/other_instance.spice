* an instance of another subcircuit with no parameters
.subckt cell D G S B
X1 D G S B filler
.ends cell
