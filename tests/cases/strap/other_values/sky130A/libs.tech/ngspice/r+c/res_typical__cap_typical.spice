* metal sheet resistances unlike the kit's own
.param
+ rm3=0.047
+ rm4=0.06 ; ohm per square
+ rm5=0.02
+ rcvia4=0.38
