linear small-signal compensation study
* ideal linear elements only, a design record for the choice of compensation and not a bench of the circuit

* planned operating point, overwritten for each case below
* it = ea tail, il = load, nut = n kT/q of the ea devices, va = Early voltage of the ea devices
* gmp, gdsp = pass device, cgsp = its gate to vin (intrinsic, to bulk and overlap), cgdp = its gate to vout
* cl = output capacitance with the tag's 20 pF
* miller = 0 puts cc from vout into the output cascode's source, 1 from vout to the gate
* adapt = share of the pass current copied into the tail
.param it=20n il=8u adapt=0 nut=0.037 va=20 gmp=131u gdsp=0.143u cgsp=205f cgdp=13.6f cl=55p cc=3p miller=0
.param rd=1g cd=1f resr=1 kcg=0
.param itail={it + adapt*il}
.param gm1={itail/2/nut}
.param ro={va/(itail/2)}

* open loop copy: test signal at the ea input, vin quiet
* closed loop copy: ripple on vin, ea input on fb
vtest inp 0 dc 0 ac 1
vquiet vq 0 dc 0
vripple vr 0 dc 0 ac 1
efb ifb 0 o2 0 {2/3}

.subckt loop vin o inp
* divider output
efb fb 0 o 0 {2/3}

* input pair, vref side at ac ground
gin1 d 0 inp 0 {gm1/2}
gin2 0 c inp 0 {gm1/2}
ro2 c 0 {ro}

* mirror referred to vin
gmd vin d vin d {gm1/2}
cmd d vin 100f
gmo g vin d vin {gm1/2}
rmo g vin {ro}

* output cascode, gate at ac ground, carrying kcg extra shares from a matched pair of sources
gcas g c 0 c {gm1/2*(1+kcg)}
rcas g c {ro/(1+kcg)}
rextra g vin {ro/(kcg+1n)}
ccp c 0 30f

* compensation capacitor, into the cascode source or onto the gate
ccomp o x {cc}
rto_c x c {1m + miller*1t}
rto_g x g {1m + (1-miller)*1t}

* gate node
cgs g vin {cgsp}
cgd g o {cgdp}
cgx g 0 20f

* damping network from the gate to vin
rdamp g gd {rd}
cdamp gd vin {cd}

* pass device and load
gpass vin o vin g {gmp}
rds vin o {1/gdsp}
cload o oc {cl-20p}
resr oc 0 {resr}
ctag o 0 20p
.ends

xopen vq o1 inp loop
xclosed vr o2 ifb loop

.control
set num_threads=1

* operating points: tt, slow and fast at zero load (the reference's own current) and at 8 uA
* tail currents are the planned bias scaled over the corners, pass figures are the kit's at 80u/1u ng=8 with vout at 1.2 V
compose c_it   values 20n  20n  10n  10n  30n  30n
compose c_il   values 130n 8.1u 50n  8.1u 200n 8.2u
compose c_nut  values 0.037 0.037 0.0337 0.0337 0.0423 0.0423
compose c_gmp  values 3.26u 131u 1.38u 138u 4.33u 121u
compose c_gdsp values 2.94n 0.143u 1.93n 0.308u 3.29n 0.101u
compose c_cgsp values 136f 205f 130f 203f 142f 207f
compose c_cgdp values 13.6f 13.6f 13.1f 13.2f 14.0f 14.0f
compose c_cl   values 55p 55p 58.5p 58.5p 51.5p 51.5p

* schemes: Miller, cascode only, cascode with buffer current, chosen, chosen with load-tracking tail
compose s_miller values 1    0    0    0    0
compose s_scale  values 1    0.5  0.5  0.5  0.5
compose s_adapt  values 0    0    0    0    0.01
compose s_cc     values 3p   3p   3p   3p   3p
compose s_rd     values 1g   1g   1g   2meg 2meg
compose s_cd     values 1f   1f   1f   2p   2p
compose s_resr   values 1    1    1    1    1
compose s_kcg    values 0    0    4    4    4

let s = 0
while s < 5
  let v = s_miller[s]
  alterparam miller = $&v
  let scale = s_scale[s]
  let v = s_adapt[s]
  alterparam adapt = $&v
  let v = s_cc[s]
  alterparam cc = $&v
  let v = s_rd[s]
  alterparam rd = $&v
  let v = s_cd[s]
  alterparam cd = $&v
  let v = s_kcg[s]
  alterparam kcg = $&v
  let v = s_resr[s]
  alterparam resr = $&v
  let p = 0
  while p < 6
    let v = c_it[p] * scale
    alterparam it = $&v
    let v = c_il[p]
    alterparam il = $&v
    let v = c_nut[p]
    alterparam nut = $&v
    let v = c_gmp[p]
    alterparam gmp = $&v
    let v = c_gdsp[p]
    alterparam gdsp = $&v
    let v = c_cgsp[p]
    alterparam cgsp = $&v
    let v = c_cgdp[p]
    alterparam cgdp = $&v
    let v = c_cl[p]
    alterparam cl = $&v
    reset
    ac dec 40 0.1 100meg
    let tloop = -v(xopen.fb)/v(inp)
    let tmag = db(tloop)
    let tph = cph(tloop) * 180 / pi
    let rej = db(1 / v(o2))
    let fu = -1
    meas ac fu when tmag=0 fall=last
    let pm_deg = -1
    if fu > 0
      meas ac phase_fu find tph at=fu
      let pm_deg = 180 + phase_fu
    end
    let f180 = -1
    meas ac f180 when tph=-180 cross=1
    let gm_db = -1
    if f180 > 0
      meas ac t180 find tmag at=f180
      let gm_db = -t180
    end
    meas ac psrr_min_db min rej from=1 to=10meg
    meas ac psrr_100hz find rej at=100
    echo "scheme $&s point $&p fu_hz = $&fu pm_deg = $&pm_deg gm_db = $&gm_db psrr_min_db = $&psrr_min_db psrr_100hz_db = $&psrr_100hz"
    let p = p + 1
  end
  let s = s + 1
end
.endc
.end
