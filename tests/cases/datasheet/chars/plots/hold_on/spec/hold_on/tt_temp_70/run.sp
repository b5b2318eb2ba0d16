* run at tt, 70 C
.include cells.spice
