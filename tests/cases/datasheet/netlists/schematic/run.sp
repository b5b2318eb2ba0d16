* run at ss, 1.62 V, 70 C, res high, cap high
.param vhv=9.0
.include cells.spice
