.subckt ref vdd vref ibias isense kick gnd

* pmos mirror, gate line on kick
* 15 nA a branch, three 2u/10u fingers keep every copy in weak inversion with low dibl
xmp1 n1 kick vdd vdd sg13_hv_pmos w=6u l=10u ng=3
* same as xmp1, its diode closes the loop so kick sits one vsg below vdd
xmp2 kick kick vdd vdd sg13_hv_pmos w=6u l=10u ng=3

* self-biased current source, rising with temperature to hold the stack's inversion level
* three 5 nA fingers, the gate line also drives the sinks, 10 um long for the sinks' matching
xmn1 n1 n1 gnd gnd sg13_hv_nmos w=6u l=10u ng=3
* eight copies of xmn1 put about vt ln 8 (55 mV) across the degeneration
xmn2 kick n1 x0 gnd sg13_hv_nmos w=48u l=10u ng=24
* triode degeneration with its gate on vref rather than vdd, so the current does not follow the rail
xmr0 x0 vref x1 gnd sg13_hv_nmos w=0.3u l=10u
* second half of the 20 um degeneration
xmr1 x1 vref gnd gnd sg13_hv_nmos w=0.3u l=10u

* threshold chain, vref = vgs(xma) - vgs(xmb) + vgs(xmc) - vgs(xmd) + vgs(xme)
* unit device 1.1u/2u at IC near 0.1 on 15 nA, 2.2 um2 for about 5 mV of sigma
xpa v1 kick vdd vdd sg13_hv_pmos w=6u l=10u ng=3
xma v1 v1 gnd gnd sg13_hv_nmos w=1.1u l=2u
* cascode on vref holds db near 0.35 V, so the dibl of xmb cannot follow vdd
xkb vdd vref db gnd sg13_hv_nmos w=80u l=0.5u ng=8
* first ptat pair, 17 units at a third of the current, K = 51
xmb db v1 s1 gnd sg13_hv_nmos w=18.7u l=2u ng=17
xpc v3 kick vdd vdd sg13_hv_pmos w=6u l=10u ng=3
* shares s1 with xmb so their body effects cancel
xmc v3 v3 s1 gnd sg13_hv_nmos w=1.1u l=2u
* four 5 nA fingers sink xmc and xmb
* xmb takes only the 5 nA left over from xmc's 15 nA, so a sink error counts four times in it.
* The sinks and their gate line are 10 um long for matching, and 7.9u wide to put vref back at 0.80 V.
xs1 s1 n1 gnd gnd sg13_hv_nmos w=7.9u l=10u ng=4
xkd vdd vref dd gnd sg13_hv_nmos w=80u l=0.5u ng=8
* second ptat pair, same as xmb
xmd dd v3 s2 gnd sg13_hv_nmos w=18.7u l=2u ng=17
xpe vref kick vdd vdd sg13_hv_pmos w=6u l=10u ng=3
xme vref vref s2 gnd sg13_hv_nmos w=1.1u l=2u
xs2 s2 n1 gnd gnd sg13_hv_nmos w=7.9u l=10u ng=4

* outputs
* four 5 nA fingers give 20 nA to the error amplifier
xpb ibias kick vdd vdd sg13_hv_pmos w=8u l=10u ng=4
* one 5 nA finger for the start-up
xps isense kick vdd vdd sg13_hv_pmos w=2u l=10u

* 2.6 pF filter on vref
xcf vref gnd cap_cmim w=42u l=42u

.ends
