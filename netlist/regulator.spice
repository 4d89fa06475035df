.subckt regulator vin vout gnd
xcore vin vout gate casc fb gnd core
xdivider vout fb gnd divider
xpass vin gate vout casc gnd pass
xlimiter vin gnd limiter
.ends
