* tiny extraction with a resistor that has no value
.subckt tiny a b vdd vss
Rw0 a a__n1 100
Rw1 a__n1 b
.ends tiny
