* tiny extraction with a resistor whose value is not a number
.subckt tiny a b vdd vss
Rw0 a a__n1 100
Rw1 a__n1 b 1.2.5
Cw0 a vss 1.2f
.ends tiny
