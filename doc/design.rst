Design
======

Reference
---------

The reference puts out the NMOS threshold voltage extrapolated to 0 K, after Ueno, Hirose, Asai and Amemiya ("A 300 nW, 15 ppm/C, 20 ppm/V CMOS voltage reference circuit consisting of subthreshold MOSFETs", IEEE JSSC, 2009, Sections II and III). It runs from vout, so its whole current is the rail's minimum load. A self-biased current source (an 8:1 pair over a triode MOS resistor whose gate is on vref) sets 15 nA a branch in a PMOS mirror whose gate line is the kick port. Five branches feed a stack of sg13_hv NMOS of L = 2 um:

    vref = VGS(xma) - VGS(xmb) + VGS(xmc) - VGS(xmd) + VGS(xme)

The added devices (xma, xmc, xme) are single 1.1u/2u units at an inversion coefficient near 0.1. Each subtracted device (xmb, xmd) is 17 units at a third of the current, so each pair has a width ratio of 17 and a current ratio of 3 (K = 51), and no ratio in the reference exceeds 30. The pairs add the PTAT voltage that cancels the fall of the added gate-source voltages. The stack sits on the common substrate, and xmb with xmc and xmd with xme share their sources, so most of the body effect cancels within each pair. Cascodes with their gates on vref hold the subtracted devices' drains near 0.35 V against the rail. The copies ibias (20 nA into the amplifier's bias diode) and isense (5 nA into the start-up's hv NMOS diode) are PMOS fingers of the same mirror.

``scripts/sizing.py`` predicts the stack from the kit's fit (``scripts/vthfit.json``, made by ``scripts/vthfit.py``) at each device's own inversion level. For these sizes it predicts 0.7959 V with every bulk at its source and 0.8088 V on the common substrate, where zero drift would ask for a second pair of K = 84. The transistor stack on the common substrate reaches near-zero drift with both pairs at K = 51 and 0.7996 V, because the bias current rises about as T^1.9 (total reference current 87.6, 106.8 and 135.7 nA at 0, 27 and 70 C, tt), faster than the T^1.2 of I_spec at this length. The pair ratio was set by runs of the reference alone at vdd 1.2 V, tt, with both pairs swept over 10, 14, 17, 20, 24 and 30 units. Of these, 17 gave the least drift and the vref nearest 0.80 V.

Figures from the reference bench (schematic, ``signoff sim signoff/regulator.toml ref --corner C``), with vdd = 1.2 V from zero:

=====================================  ============  ============  ============
figure                                 tt            slow          fast
=====================================  ============  ============  ============
vref (V)                               0.7996        0.8422        0.7531
vref at 0 C (V)                        0.7975        0.8422        0.7506
vref at 70 C (V)                       0.7992        0.8433        0.7531
drift, box over 0 to 70 C (ppm/C)      41            33            51
current from vdd (nA)                  106.8         84.4          141.6
ibias (nA)                             19.6          15.5          25.9
isense (nA)                            4.9           3.9           6.5
vref over vdd 1.056 to 1.344 V (mV)    0.72          0.74          0.72
=====================================  ============  ============  ============

vref moves by 5.3% at the slow corner and 5.8% at the fast one, the kit's own spread of the threshold voltage, and this is the largest term of the output's accuracy over corners. The reference does not start by itself from zero (vref stays near 19 mV without the kick), so the start-up must kick it.

Start-up
--------

An enable node is lifted with vin by a 1 pF capacitor, so it follows any input ramp, and held by an off PMOS. While it is high, a bias chain from vin (five 0.15u/10u PMOS) pulls the pass gate down through a weak mirror (xms1) and pulls the reference's kick line low through a current-limited mirror (xmkl). The gate pull-down is weaker than the amplifier's pull-up, so the amplifier holds the rail once it is biased. The kick is limited to about the reference's own current, so while kicked the reference puts out close to its working vref and the amplifier already regulates near 1.2 V, which bounds the overshoot.

The enable falls only through a series path that needs both the reference's isense copy and vout above two gate-source drops (xmv and xmvd), so the start-up is released only once the rail can hold the reference in its working state. After release the chain and both mirrors carry no current. Every start-up device is sg13_hv and no lv device connects to it.

Loop
----

The pass device is an sg13_hv PMOS of 80u/1u (eight fingers), which carries 8 uA at about 0.72 V source-gate at the slow corner, so the gate stays above 0.7 V at 1.5 V input. Cout is 34.7 pF of cap_cmim (23,100 um2) and the tag adds 20 pF.

The error amplifier is an NMOS pair (10u/5u) with a PMOS mirror from vin and NMOS cascodes. The tail is half of the reference's ibias, 10 nA at typical.

Compensation
------------

The scheme was chosen on the linear small-signal deck ``benches/compensation.spice`` (``make compensation``), at the planned operating points of tt, slow and fast, each at zero load and at 8 uA. The deck takes the gm, gds and gate capacitances of the 80u/1u pass device from an operating point of the kit's device at each corner. It is a model of the loop, not the circuit. The acceptance was 15 dB of PSRR at every frequency at 8 uA and 50 degrees of phase margin at 0 and 8 uA.

.. list-table::
   :header-rows: 1

   * - scheme (deck)
     - phase margin (deg)
     - gain margin (dB)
     - least PSRR at 8 uA (dB)
   * - Miller, 3 pF from gate to vout
     - 40.5 to 87.5
     - 20.1 to 42.6
     - -0.3 to -0.3
   * - 3 pF into the output cascode's source
     - negative
     - negative
     - -20.8 to -9.0
   * - the same, cascode with four extra half-tail shares
     - 93.7 to 96.3
     - 8.6 to 12.3
     - -6.0 to -4.8
   * - the same, gate damped by 2 Mohm and 2 pF to vin (chosen)
     - 66.6 to 96.0
     - 24.0 to 43.2
     - 16.1 to 16.5

Miller compensation ties the gate to vout and leaves about 0 dB of rejection. Cc into the cascode's source keeps the gate referred to vin, but the cascode's source conductance in series with Cc, the gate capacitance and the load capacitance form a pair of poles whose damping falls with the pass device's gm. The output cascode carries four extra half-tail shares (sunk at casc, sourced into out), and a 2 Mohm rhigh resistor in series with 2 pF from the gate to vin damps the pair of poles and keeps the gate tied to vin at high frequency. A load-tracking tail (a 1% copy of the pass current into the amplifier's bias) stalled the start-up and was removed (see the failure notes).

The transistor loop does not reach the deck's figures at 8 uA. The loop bench (Tian's method, worst margin over every unity crossing) gives 38.3 degrees at a 358 kHz crossover at tt and 32.5 degrees at slow, and the psrr bench's minimum is 7.3 dB at 398 kHz at tt. Why the deck and the circuit differ has not been traced yet, so pm and psrr_wide stand open in the pending list for the loop's rework.
