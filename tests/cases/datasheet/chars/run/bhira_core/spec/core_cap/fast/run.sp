* run at ff, 1.98 V, 70 C, res low, cap low
.include cells.spice
