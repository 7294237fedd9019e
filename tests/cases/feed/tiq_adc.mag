magic
tech sky130A
magscale 1 2
timestamp 1798101102
<< labels >>
rlabel metal4 0 1320 400 2320 0 vddq
rlabel metal4 0 0 400 1000 0 vss
<< end >>
