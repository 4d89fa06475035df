.subckt pass a b
.ends
