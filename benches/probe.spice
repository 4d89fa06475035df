probe of kit devices
.param iload=0
vd d 0 {vdd}
vg g 0 0.5
xm d g 0 0 sg13_hv_nmos w=1u l=10u
.control
set num_threads=1
op
print i(vd)
let idn = -i(vd)
echo "idn = $&idn"
.endc
.end
