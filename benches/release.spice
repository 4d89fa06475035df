start-up release when the reference's copy current arrives
.param isense_on=300u iref=5n

* input and rail ramp from zero in 10 us
vsupply vin 0 pwl(0 0 10u {vdd})
vrail vout 0 pwl(0 0 10u 1.2)
xdut vin vout vref gate isense kick 0 startup

* pass gate, its pull-up standing in for the amplifier
cgate gate 0 1p
rgate gate vin 100meg

* reference's diode on kick and its copy into isense
xkick kick kick vout vout sg13_hv_pmos w=6u l=10u ng=3
isense vout isense pwl(0 0 {isense_on} 0 {isense_on + 10u} {iref})

* the reference's output, rising with its current
vref vref 0 pwl(0 0 {isense_on} 0 {isense_on + 10u} 0.8)

.control
set num_threads=1
tran 1u 1m
let i_vin_na = -1
meas tran i_vin avg i(vsupply) from=0.9m to=1m
meas tran i_kick_on avg i(vrail) from=100u to=200u
meas tran gate_end find v(gate) at=1m
let i_vin_na = -i_vin * 1e9
echo "i_vin_na = $&i_vin_na"
let gate_drop_v = v(vin)[length(time) - 1] - gate_end
echo "gate_drop_v = $&gate_drop_v"
.endc

.end
