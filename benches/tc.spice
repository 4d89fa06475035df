output temperature coefficient, box method over 0 to 70 C
.include parts.spice
.include nodes.spice
.param tstop=4m window=1m
.csparam tstop={tstop}
.csparam window={window}

vsrc src 0 dc {vdd} pwl(0 0 10u {vdd})
xrect src vin 0 rectifier rs=10 cstore=1n
xdut vin vout 0 regulator
vctl ctl 0 0
xload vout ctl 0 tagload

.control
set num_threads=1

* vectors do not outlive their plot, so results are kept in variables
set vmax = 0
set vmin = 100
set vnom = 0
set rmax = 0
set rmin = 100
set rnom = 0
set found = 1
let window_ms = window * 1e3
foreach celsius 0 27 50 70
  foreach param $opparams
    alterparam $param = 0
  end
  * a reset brings back the deck's own temperature, so it is set after each one
  reset
  set temp = $celsius
  tran 1u $&tstop 0 20u

  * the end of each start-up counts only when the rail has settled at the operating point
  let last = length(time) - 1
  let early = floor(mean(time le (time[last] - window)) * length(time) + 0.5) - 1
  let vend = v(vout)[last]
  let rend = v(xdut.xcore_vref)[last]
  set rend = "$&rend"
  let drift_mv = abs(vend - v(vout)[early]) * 1e3
  let t_end = time[last]
  set vend = "$&vend"
  if (t_end < tstop * 0.999) | (drift_mv > 1)
    echo "error: at $celsius C the start-up ran to $&t_end s and the rail moved $&drift_mv mV in its last $&window_ms ms, not settled"
    set found = 0
  else
    let k = 0
    foreach node $opnodes
      let k = k + 1
      * a failed let keeps the old level, so a missing node leaves 1e30
      let level = 1e30
      let level = v($node)[last]
      if level > 1e29
        echo "error: node $node of benches/nodes.spice is not in the netlist or not saved"
        quit 1
      end
      alterparam $opparams[$&k] = $&level
    end
    reset
    set temp = $celsius
    * gmin and source stepping drop the nodesets, so the first Newton solve gets more iterations
    option itl1=2000
    op
    let offset_mv = abs(v(vout) - $vend) * 1e3
    if offset_mv > 5
      echo "error: at $celsius C the operating point is $&offset_mv mV from the end of the start-up, not settled"
      set found = 0
    end
  end
  echo "temp $celsius C: vout $vend V, vref $rend V"
  if $rend > $rmax
    set rmax = $rend
  end
  if $rend < $rmin
    set rmin = $rend
  end
  if $vend > $vmax
    set vmax = $vend
  end
  if $vend < $vmin
    set vmin = $vend
  end
  if $celsius = 27
    set vnom = $vend
    set rnom = $rend
  end
end
if $found = 1
  let tc_ppm = ($vmax - $vmin) / ($vnom * 70) * 1e6
  let vref_tc_ppm = ($rmax - $rmin) / ($rnom * 70) * 1e6
  echo "tc_ppm = $&tc_ppm"
  echo "vref_tc_ppm = $&vref_tc_ppm"
else
  quit 1
end
.endc

.end
