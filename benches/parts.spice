* rectifier output: source behind its series resistance into the storage capacitor
.subckt rectifier src vin gnd rs=1k cstore=1n
rs src vin {rs}
cstore vin gnd {cstore}
.ends

* tag load: 20 pF and a sink of v(ctl) microamps, fading to zero as vout falls toward ground
.subckt tagload vout ctl gnd
ctag vout gnd 20p
bsink vout gnd i = 1u * v(ctl) * (1 - exp(-max(v(vout), 0) / 0.1))
.ends
