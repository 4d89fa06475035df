.subckt regulator vin vout gnd
xdivider vout fb gnd divider
.ends
