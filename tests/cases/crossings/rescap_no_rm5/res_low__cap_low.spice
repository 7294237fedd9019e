* hand-written corner parameters, low resistance
.param
+ tol_m1=0.0175u
+ rcn=100
+ rcp=450
+ rcp1=60
+ rl1=10.8
+ rm1=0.1125
+ rm2=0.1125
+ rm3=0.04
+ rm4=0.04
+ rm5=0.0225
