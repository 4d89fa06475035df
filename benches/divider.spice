divider ratio from power-up
.param vout=1.2

* output ramps from zero in 10 us, the extra points put steps on the read times
vramp src 0 pwl(0 0 10u {vout} 20u {vout} 1m {vout} 100m {vout})
rsrc src top 1k

xdut top fb 0 divider

* amplifier input device as the load on fb
vls ls 0 0.3
vld ld 0 0.7
xload ld fb ls 0 sg13_hv_nmos w=10u l=5u

.save v(top) v(fb) i(vramp)

.control
set num_threads=1
tran 1u 100m 0 1m

* a failed measure leaves its -1 and prints no figure
let i_top = -i(vramp)
let top_10us = -1
let fb_10us = -1
let top_1ms = -1
let fb_1ms = -1
let top_100ms = -1
let fb_100ms = -1
let i_100ms = -1
meas tran top_10us find v(top) at=20u
meas tran fb_10us find v(fb) at=20u
meas tran top_1ms find v(top) at=1m
meas tran fb_1ms find v(fb) at=1m
meas tran top_100ms find v(top) at=100m
meas tran fb_100ms find v(fb) at=100m
meas tran i_100ms find i_top at=100m
let found = (top_10us gt 0) & (fb_10us gt 0) & (top_1ms gt 0) & (fb_1ms gt 0)
let found = found & (top_100ms gt 0) & (fb_100ms gt 0) & (i_100ms gt 0)

if found
  let knom = 2 / 3
  let ratio_10us = fb_10us / top_10us
  let ratio_1ms = fb_1ms / top_1ms
  let ratio_100ms = fb_100ms / top_100ms
  let err_10us = abs(ratio_10us / knom - 1) * 100
  let err_1ms = abs(ratio_1ms / knom - 1) * 100
  let err_100ms = abs(ratio_100ms / knom - 1) * 100
  let ratio_err_pct = err_10us
  if err_1ms > ratio_err_pct
    let ratio_err_pct = err_1ms
  end
  if err_100ms > ratio_err_pct
    let ratio_err_pct = err_100ms
  end
  let i_stack_na = i_100ms * 1e9

  echo "ratio_10us = $&ratio_10us"
  echo "ratio_1ms = $&ratio_1ms"
  echo "ratio_100ms = $&ratio_100ms"
  echo "ratio_err_pct = $&ratio_err_pct"
  echo "i_stack_na = $&i_stack_na"
end
.endc

.end
