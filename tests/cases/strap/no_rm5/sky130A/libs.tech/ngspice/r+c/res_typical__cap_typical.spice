* met5 sheet resistance given only in a comment
.param
+ rm4=0.047
* rm5=0.0285
+ rcvia4=0.38 ; rm5=0.0285
