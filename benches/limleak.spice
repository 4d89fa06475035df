limiter leakage at a held input
.param tramp=1m tstop=20m window=2m
.csparam tstop={tstop}
.csparam window={window}

* slow ramp from zero, then a long hold for the self-biased gate to settle
vleak supply 0 pwl(0 0 {tramp} {vdd})
rleak supply vin 10
xlim vin 0 limiter

.save i(vleak)

.control
set num_threads=1
tran 10u $&tstop

* averages over the last two windows, the later one counts once the two agree
let last = length(time) - 1
let t_end = time[last]
let early = floor(mean(time le (t_end - window)) * length(time) + 0.5) - 1
let earlier = floor(mean(time le (t_end - 2 * window)) * length(time) + 0.5) - 1
let charge = integ(-i(vleak))
let i_late = (charge[last] - charge[early]) / (time[last] - time[early])
let i_early = (charge[early] - charge[earlier]) / (time[early] - time[earlier])
let change_pct = abs(i_late / i_early - 1) * 100
if (t_end < tstop * 0.999) | (i_late <= 0) | (change_pct > 10)
  echo "error: the transient ran to $&t_end s and the leakage changed by $&change_pct % between its last two windows"
  quit 1
end
let i_na = i_late * 1e9
echo "i_na = $&i_na"
.endc

.end
