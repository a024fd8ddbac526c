* PWL with times at seven digits, so two 5 ps steps round to one time
.subckt pwl_repeated_time OUT
Vpulse OUT 0 pwl(
+ 0.000000e+00 0.000000e+00
+ 2.000000e-05 -1.414174e-10
+ 2.000001e-05 -1.753803e-10
+ 2.000001e-05 -2.127620e-10
+ 2.000002e-05 -2.526416e-10
+ )
.ends pwl_repeated_time
