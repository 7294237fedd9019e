* hand-written corner parameters, typical
.param
+ tol_m1 = 0.0
+ rcn=200
+ rcp=600
+ rcp1=150
+ rl1=12
+ rm1=0.125
+ rm2=0.125
+ rm3=0.05
+ rm4=0.05
+ rm5=0.03
