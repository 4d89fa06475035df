error amplifier offset as a unity follower driving the pass device
.include ../netlist/pass.spice
.param iload=8u vref=0.8 ibias=20n

vsupply vin 0 {vdd}
vr vref 0 {vref}
ib vin ibias {ibias}
xdut vin vout vref vout gate casc ibias 0 ea
xpass vin gate vout casc 0 pass
iload vout 0 {iload}

* the reference's own current, the rail's least load
iminimum vout 0 50n

.nodeset v(vout)={vref} v(gate)={vdd - 0.7} v(casc)=0.35

.control
set num_threads=1
op
let offset_mv = (v(vout) - v(vref)) * 1000
let gate_v = v(gate)
echo "offset_mv = $&offset_mv"
echo "gate_v = $&gate_v"
.endc

.end
