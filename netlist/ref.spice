.subckt ref vdd vref ibias isense kick gnd

* pmos mirror, gate line on kick
* 15 nA a branch, three 2u/10u fingers keep every copy in weak inversion with low dibl
xmp1 n1 kick vdd vdd sg13_hv_pmos w=6u l=10u ng=3
* same as xmp1, its diode closes the loop so kick sits one vsg below vdd
xmp2 kick kick vdd vdd sg13_hv_pmos w=6u l=10u ng=3

* self-biased current source
* weak inversion at 3 nA per square, its gate line also drives the sinks
xmn1 n1 n1 gnd gnd sg13_hv_nmos w=5u l=2u
* eight copies of xmn1 put about vt ln 8 (55 mV) across the degeneration
xmn2 kick n1 x0 gnd sg13_hv_nmos w=40u l=2u ng=4
* triode degeneration with its gate on vref rather than vdd, so the current does not follow the rail
* narrow and 20 um long for 15 nA at 55 mV, with a small overdrive that keeps the current near mu cox vt^2
xmr0 x0 vref x1 gnd sg13_hv_nmos w=0.3u l=10u
* second half of the 20 um degeneration
xmr1 x1 vref gnd gnd sg13_hv_nmos w=0.3u l=10u

* threshold chain, vref = vgs(xma) - vgs(xmb) + vgs(xmc) - vgs(xmd) + vgs(xme)
* copy of xmp1 into the chain's first diode
xpa v1 kick vdd vdd sg13_hv_pmos w=6u l=10u ng=3
* added device, 3 um2 for 4 mV sigma, l=1u for a small threshold shift over process
xma v1 v1 gnd gnd sg13_hv_nmos w=3u l=1u
* cascode on vref holds db near 0.35 V, so the dibl of xmb cannot follow vdd
xkb vdd vref db gnd sg13_hv_nmos w=80u l=0.5u ng=8
* 39 fingers of xma at the same current give the first ptat step, nvt ln 39
xmb db v1 s1 gnd sg13_hv_nmos w=117u l=1u ng=39
* copy of xmp1 into xmc
xpc v3 kick vdd vdd sg13_hv_pmos w=6u l=10u ng=3
* added device, same as xma, shares s1 with xmb so their body effects cancel
xmc v3 v3 s1 gnd sg13_hv_nmos w=3u l=1u
* two copies of xmn1 sink the 30 nA of xmb and xmc
xs1 s1 n1 gnd gnd sg13_hv_nmos w=10u l=2u ng=2
* same as xkb
xkd vdd vref dd gnd sg13_hv_nmos w=80u l=0.5u ng=8
* subtracted device, 820 fingers of 0.38u at minimum length
* its threshold moves about 1.5 times as far over process as that of the l=1u devices, which cancels most of the corner shift of vref
* the narrow fingers raise its threshold, which sets the zero-tc level of vref to 0.80 V
xmd dd v3 s2 gnd sg13_hv_nmos w=312u l=0.45u ng=820
* copy of xmp1 into the output diode
xpe vref kick vdd vdd sg13_hv_pmos w=6u l=10u ng=3
* added device, same as xma, shares s2 with xmd
xme vref vref s2 gnd sg13_hv_nmos w=3u l=1u
* same as xs1
xs2 s2 n1 gnd gnd sg13_hv_nmos w=10u l=2u ng=2

* outputs
* four 5 nA fingers give 20 nA to the error amplifier
xpb ibias kick vdd vdd sg13_hv_pmos w=8u l=10u ng=4
* one 5 nA finger for the start-up
xps isense kick vdd vdd sg13_hv_pmos w=2u l=10u

* 2.6 pF filter on vref
xcf vref gnd cap_cmim w=42u l=42u

* estimated wire loads
* kick runs to nine pmos gates and the start-up
ckick kick gnd 10f
cn1 n1 gnd 5f
cv1 v1 gnd 3f
cv3 v3 gnd 3f
cs1 s1 gnd 3f
cs2 s2 gnd 3f
cx0 x0 gnd 2f

.ends
