* tiny extraction for the resistor scaling
.subckt tiny a b vdd vss
X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15
+ mult=1
Rw0 a a__n1 100
Rw1 a__n1 b 2.5k
rw2 b vdd 1m
Cw0 a vss 1.2f
Rtie0 vss vss__label1 1e-3
.ends tiny
