Model
=====

``model/regulator.va`` is a behavioural model of the whole regulator with the ports of the IP (vin, vout, gnd). It is compiled by OpenVAF and uses only continuous-time constructs (``ddt``, ``exp``, ``ln``, ``tanh``), so it runs in DC, AC and transient analyses. Its parameters are fitted at each corner from runs of the blocks alone by ``scripts/model.py``, which signoff runs as the model bench, and the bench then holds the model to the regulator with its extracted core. The model carries the records that are too long for CI (``doc/records.rst``).

Equations
---------

The reference and the divider set the loop's target:

    vref = vref0 + vref_t1 (T - 27) + vref_t2 (T - 27)^2 + vref_line (vout - vrail0)

    fb = ratio vout

The amplifier's DC law is its balance, the fb at which its output current is zero with the pass gate held:

    e = fb - vref - vos(vin, vsg)

where vos is a quartic in vin about the corner's supply at each of the two loads, interpolated linearly in the pass device's source-gate voltage vsg between its no-load level vsg_low and its full-load level vsg_high. The transconductance gm and the limit imax of the output current are interpolated on a log scale the same way, since the replica raises the amplifier's bias four to six times at 8 uA. The pair's signal passes one pole (tau_gm), and half of it reaches the gate through the mirror and half through the output cascode:

    i(vin -> gate) = imax/2 tanh(gm e_lag / imax),    i(casc -> gnd) = -imax/2 tanh(gm e_lag / imax)

    i(gate -> casc) = -gmc v(casc)

so the current that Cc injects into the cascode's source reaches the gate through gmc.

The replica moves the amplifier's bias with the pass current, and the gate's own swing reaches the bias through the devices' capacitances. Both shift the cascode's source and the output current. The bias state b = tanh((ipass - i_high)/gm_p_high) (the source-gate voltage deviation at the full load, bounded to a volt) drives a pole at 1/tau_h into a resonance at w_h of quality q_h, and four weights of its states (kc_*) inject current into casc and four (kd_*) into the gate. The gate's swing, taken above 160 Hz (tau_held) because the DC law already holds the response to vin, drives the same poles with weights kcg_* and kdg_*. At DC the pull on casc and on the gate cancel, as the measured output conductance requires, so these terms add no DC law of their own.

The pass device follows the EKV interpolation with its source and bulk on vin:

    ipass = is_p [F((vsg - vt_p)/(n_p UT)) - F((vsg - vt_p - n_p vsd)/(n_p UT))] (1 + lambda_p vsd+),    F(x) = ln(1 + e^(x/2))^2

where vsd+ is the forward drop (zero when vout is above vin). The gate has c_gv to vin beside the damping network to vin, r_d in two halves with the resistor's capacitance to its body on vin (c_b) between them, in series with c_d, c_gd to vout, c_gg and the amplifier's c_og to ground, and the amplifier's c_ov to vin. Cc (c_c) runs from vout to casc, and c_out (Cout with the pass device's drain) from vout to ground. The reference and divider load the rail with i_rail at vrail0, the amplifier draws iq from vin, and the limiter sinks

    ilimit = is_l F((vin - v0_l)/(m_l UT)) + il_l exp(vin/vl_l)

from vin.

Parameters
----------

=======================================  =====================================================  ==============================================
parameters                               block run (``model/`` deck or bench)                   fit
=======================================  =====================================================  ==============================================
vref0, vref_t1, vref_t2                  reference bench, vref at 0, 27, 35 and 70 C            quadratic in T about 27 C
vref_line, i_rail                        reference bench at 1.056, 1.2 and 1.344 V; divider      slope of vref; currents from the rail
ratio                                    ``divider.spice``, operating point at the rail          fb/top with the pair's input device on fb
is_p, vt_p, n_p, lambda_p                ``pass.spice``, drain current against vsg; gm, gds      EKV through both loads' currents, gm and gds
vsg_low, vsg_high, i_high, gm_p_high     ``pass.spice`` sweep                                   vsg at the rail's own load and at 8 uA more
c_gv, r_d, c_b, c_d                      ``pass.spice``, gate driven, current into vin          capacitor beside the damping line, 100 Hz to 2 MHz
c_gd, c_gg, c_c, c_out                   ``pass.spice``, gate and vout driven                   capacitive parts at 1 MHz
vos*_low, vos*_high, gm_*, imax_*, iq_*  ``ea.spice``, output current against fb, gate held     balance, slope and tanh limit at five vin
tau_gm, gmc, c_casc                      ``ea_ac.spice``, fb driven; casc driven by a current   one pole; conductance and capacitance of casc
c_og, c_ov, tau_h, w_h, q_h, k*          ``ea_ac.spice``, vin and gate driven, gate held         shared poles, least squares on four responses
is_l, v0_l, m_l, il_l, vl_l              ``limiter.spice``, current from 1.5 to 3.4 V           sink law above 30 nA, exponential under 3 nA
=======================================  =====================================================  ==============================================

Every block run is simulated at the corner with the same header and cells as the regulator's benches, so the drawn core comes from its extraction. The amplifier is run with its output held at the pass gate's level for each load, its rail port at the rail that the reference and divider give, and its ibias at the reference's own copy. No parameter is typed in from the circuit.

Comparison
----------

The model bench then compiles the model, sweeps its input from 1.5 to 3.0 V through 10 ohm and 1 nF at no load and at 8 uA, and compares it with the dc bench's slow transient sweep of the regulator on the rising part of its input, every 50 mV. It runs the psrr bench at 8 uA as well and compares the two PSRR curves at 100 Hz, 100 kHz and their least values. On the top cell's extraction, the model bench of ``signoff run signoff/regulator.toml`` gives (``make records-model`` runs the same bench into ``build/records/model``):

===========================================  ============  ============  ============
figure                                       tt            slow          fast
===========================================  ============  ============  ============
vout, model against transistors (mV)         0.33          0.40          0.26
PSRR at 100 Hz, transistors / model (dB)     68.9 / 69.7   66.7 / 66.3   68.1 / 69.7
PSRR at 100 kHz, transistors / model (dB)    25.0 / 27.0   24.5 / 26.6   25.1 / 27.1
least PSRR, transistors / model (dB)         20.4 / 22.2   19.5 / 21.5   21.5 / 23.0
===========================================  ============  ============  ============

The rows ``model`` (10 mV), ``model_psrr`` (3 dB) and ``model_psrr_wide`` (the model's least PSRR at least the 12 dB of psrr_wide) hold these at every corner. Above 1 MHz the model's PSRR lies 2 to 5 dB under the transistors', where the fitted bias response (one pole and one resonance) misses part of the amplifier's measured response between 1 and 3 MHz.

Limits of the model
-------------------

The model starts at its DC solution. It holds no start-up, no kick of the reference and no zero state, and the dropout tracker and the overshoot brake enter only through the amplifier's DC law at the fitted points, so it does not carry the rail's return after a gap or a sag, nor a start-up ramp. Its parameters other than vref(T) and the thermal voltage keep their values from the corner's own temperature. The amplifier's small-signal responses are fitted at the full load only, so at no load and at 0.8 uA the model's PSRR is not held to the transistors by a row. The model has no mismatch.

Planted fault
-------------

``tests/faults/cc_on_gate.patch`` moves Cc from the cascode's source onto the pass gate in the pass leaf's schematic and layout together, a slip in one net name that makes the compensation Miller's. The pass block's runs then put Cc into c_gd, the model follows it, and its least PSRR falls to about 0 dB at tt, slow and fast (-0.03 to 0.16 dB in signoff's run of the patched copy on its extraction), so the ``model_psrr_wide`` row catches it.
