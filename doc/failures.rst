Design failures
===============

Divider well capacitance
   The PDK's model of the plain n-well junction was not accepted in the divider, so each well is an estimated plain capacitor, marked as such.

Divider capacitor ratio
   Compensating the strays at fb was first tuned with the stack removed and left the ratio 0.1% off. It was retuned with the stack in place.

Failed measure printing a figure
   A failed meas keeps its old value, so a bench printed a figure from a run that had failed. Every figure now starts at -1 and is printed only when found.

Limiter pull-down
   A long NMOS pull-down leaked too much at the fast corner, and a constant-current pull-down spread the onset too widely. A core NMOS at zero gate drive, whose leakage tracks the diodes' drop, holds the onset in place.

Limiter onset from a DC sweep
   A DC sweep found a false operating point of the limiter. Its figures come from transients.

Limiter sink size
   A 20u/1u sink overshot the clamp at a fast edge and a 10u/0.5u sink over-drove its gate. It is 40u/0.5u with four fingers.

Indirect compensation without damping
   Cc into the cascode's source alone left a resonance between the cascode's source conductance, the gate and the load, with negative phase margin at every corner in the linear deck. An extra current in the output cascode and a damped gate fixed it (see the design notes).

Load-tracking tail and start-up
   A 1% copy of the pass current into the amplifier's bias turned the amplifier on while the reference was still off. With vref near zero it pulled the gate up against the 12 nA start-up pull-down and held vout near 0.58 V. The copy was removed.

Start-up at 8 uA
   With a scratch stand-in for the reference, start-up at 8 uA stalled near 0.5 V. The rail's rise through Cc cut the output cascode off, the gate rose, the load pulled vout below the stand-in's threshold, and the amplifier then held the gate up. It is open until it is rerun on the real reference.
