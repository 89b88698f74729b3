* twice the typical file's values
.param
+ rm1=0.2
+ rm2=0.2
+ rm3=0.1
+ rm4=0.1
+ rm5=0.05
+ rcvia=8
+ rcvia2=6
+ rcvia3=6
+ rcvia4=0.8
