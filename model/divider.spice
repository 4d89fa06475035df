divider alone at the rail, loaded by the amplifier's input device
.param vrail=1.2

vtop top 0 {vrail}
xdut top fb 0 divider
vls ls 0 0.3
vld ld 0 0.7
xload ld fb ls 0 sg13_hv_nmos w=10u l=5u

.control
set num_threads=1
op
let ratio = v(fb) / v(top)
let i_top = -i(vtop)
echo "ratio = $&ratio"
echo "i_top = $&i_top"
.endc

.end
