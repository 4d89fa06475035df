Design
======

Loop
----

The pass device is an sg13_hv PMOS of 80u/1u (eight fingers), which carries 8 uA at about 0.72 V source-gate at the slow corner, so the gate stays above 0.7 V at 1.5 V input. Cout is 34.7 pF of cap_cmim (23,100 um2) and the tag adds 20 pF.

The error amplifier is an NMOS pair (10u/5u) with a PMOS mirror from vin and NMOS cascodes. The tail is half of the reference's ibias, 10 nA at typical.

Compensation
------------

The scheme was chosen on the linear small-signal deck ``benches/compensation.spice`` (``make compensation``), at the planned operating points of tt, slow and fast, each at zero load (the reference's own current of 130, 50 and 200 nA) and at 8 uA. Its pass device figures are the PDK's at 40u/1u. The acceptance was 15 dB of PSRR at every frequency at 8 uA and 50 degrees of phase margin at 0 and 8 uA.

=============================================  =========  ===========  ==================
scheme                                          PM (deg)   gain margin  PSRR min at 8 uA
=============================================  =========  ===========  ==================
Miller, 3 pF from gate to vout                  41 to 87   20 dB        -0.9 dB
3 pF into the output cascode's source            negative   negative     -15 dB
the same, cascode with four extra tail shares    95         8 dB         -8.6 dB
the same, gate damped by 2 Mohm and 2 pF to vin  67 to 96   25 dB        19.5 dB
=============================================  =========  ===========  ==================

Miller compensation ties the gate to vout and leaves about 0 dB of rejection, as expected. Cc into the cascode's source keeps the gate referred to vin, but the cascode's source conductance in series with Cc, the gate capacitance and the load capacitance form a pair of poles whose damping falls with the pass device's gm. Two changes fix it. The output cascode carries four extra half-tail shares (sunk at casc, sourced into out), so its source conductance is five times the pair's and the loop gain above the zero at gm_c/Cc stays near -17 dB. A 2 Mohm rhigh resistor in series with 2 pF from the gate to vin damps the pair of poles at 8 uA and keeps the gate tied to vin at high frequency. The deck estimates a phase margin of 67 degrees or more, a gain margin of 25 dB or more and 19.5 dB of PSRR at 8 uA, 65 dB or more at 100 Hz. A load-tracking tail (a 1% copy of the pass current into the amplifier's bias) raised the loop's bandwidth at 8 uA, but it biased the amplifier from the pass current while the reference was still off and stalled the start-up, so it was removed (see the failure notes).

Start-up
--------

An enable node is lifted with vin by a 1 pF capacitor, so it follows any input ramp, and held by an off PMOS. While it is high, a weak bias from vin (0.15u/100u PMOS) pulls the pass gate down with about 12 nA, less than the amplifier's 25 nA of pull-up, and an NMOS pulls the reference's kick line low. The reference's isense copy, sourced from vout into an hv NMOS diode, pulls the enable low and releases both. Every start-up device is sg13_hv and no lv device connects to it.
