* run at slow
.include cells.spice
