* tiq_cell_99, extracted by Magic
.subckt tiq_cell_99 vin t vddq vss
X0 t__n1 mid vss__n2 vss__n3 sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.3
X1 vddq__p2 mid t__p1 vddq__p3 sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.35
X2 mid vin vss__n4 vss__n3 sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.3
Rw0 t__n1 t__j 40
Rw1 t__p1 t__j 100
Rw2 t__j t 7
Rw3 vss__n2 vss__r 30
Rw4 vss__r vss 2
Rw5 vss__r vss__n3 1k
Rw6 vddq__p2 vddq 200
Rw7 vddq__p3 vddq 500
Rw8 vss__n4 vss 30
Rw9 mid mid__x 5
Cw0 t 0 1f
.ends tiq_cell_99
