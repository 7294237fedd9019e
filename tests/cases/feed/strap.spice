* straps as drawn, each piece at its sheet resistance
.subckt tiq_adc vin vddq vss
R1 vss vss__label8xn1 0.316035
R2 vss__label8xn1 vss__label8xn2 0.356380
R3 vss__label8xn2 vss__label8xn3 0.05
R4 vss__label8xn3 vss__label8xt1 90
R5 vss vss__label8xn4 0.01
R6 vss__label8xn2 vss__label8xn6 0.164742
R7 vddq vddq__label7xn1 0.672416
X1 vss__label8xt1 vin vss__label8xt1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
