* a deck with no ring, which the check does not judge
xinv a y vdd 0 vco_inv
.end
