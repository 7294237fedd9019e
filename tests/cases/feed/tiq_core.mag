magic
tech sky130A
magscale 1 2
timestamp 1798101102
use tiq_cell_03  xc03 cases
timestamp 1798101102
transform 1 0 0 0 1 0
box 0 0 20000 2320
use tiq_cell_02  xc02 cases
timestamp 1798101102
transform 1 0 20000 0 1 0
box 0 0 20000 2320
use tiq_cell_01  xc01 cases
timestamp 1798101102
transform 1 0 40000 0 1 0
box 0 0 20000 2320
<< end >>
