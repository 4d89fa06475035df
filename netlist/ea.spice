.subckt ea a b
.ends
