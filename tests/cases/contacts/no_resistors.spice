* tiq_cell_99, extracted by Magic
.subckt tiq_cell_99 vin t vddq vss
X0 t mid vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.3
Cw0 t 0 1f
.ends tiq_cell_99
