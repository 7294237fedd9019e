* tiny extraction with a resistor continued on the next line
.subckt tiny a b vdd vss
Rw0 a a__n1 100
+ tc1=0.003
.ends tiny
