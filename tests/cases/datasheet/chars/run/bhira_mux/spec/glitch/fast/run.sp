* run at fast
.include cells.spice
