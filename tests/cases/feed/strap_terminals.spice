* only device terminals over the last columns
.subckt tiq_adc vin vddq vss
R4 vss vss__label8xt1 90
R7 vddq vddq__label7xn1 0.672416
X1 vss__label8xt1 vin vss__label8xt1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
