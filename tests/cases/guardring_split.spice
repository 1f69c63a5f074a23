* guardring_split, a ring cut in two pieces
.subckt guardring_split B
.ends
