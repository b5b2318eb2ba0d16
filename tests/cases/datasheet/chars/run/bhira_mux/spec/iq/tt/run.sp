* run at tt, 1.8 V, 25 C
.include cells.spice
