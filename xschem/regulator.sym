v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="** regulator subcircuit from the IP's netlist or extraction, included by the tag's deck"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vin dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=vout dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=gnd dir=inout}
T {vin} -55 -26 0 0 0.2 0.2 {}
T {vout} 55 -26 0 1 0.2 0.2 {}
T {gnd} 4 24 0 0 0.2 0.2 {}
T {@symname} -45 6 0 0 0.25 0.25 {}
T {@name} 62 -56 0 0 0.2 0.2 {}
