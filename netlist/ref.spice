.subckt ref a b
.ends
