* hand-written corner parameters, high resistance
.param
+ tol_m1=-0.0175u
+ rcn=320
+ rcp=750
+ rcp1=210
+ rl1=13.2
+ rm1=0.1375
+ rm2=0.1375
+ rm3=0.06
+ rm4=0.06
