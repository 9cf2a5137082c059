* run at ff, 1.08 V, 85 C
.include cells.spice
