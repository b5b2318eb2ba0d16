* run at slow, 70 C
.include cells.spice
