* met4 sheet resistance garbled
.param
+ rm4=0.0x47
+ rm5=0.0285
