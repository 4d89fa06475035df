.subckt startup a b
.ends
