* run at fast, 70 C
.include cells.spice
