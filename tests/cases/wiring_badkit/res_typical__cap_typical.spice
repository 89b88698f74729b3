* a kit file without via resistances
.param
+ rm1=0.1
+ rm2=0.1
+ rm3=0.05
+ rm4=0.05
+ rm5=0.025
