Design review
=============

Findings on the plan, with the test, row or run that covers each. Where a bench exists but cannot yet run because the reference block is not built, the row stands in ``signoff/pending``.

=====  ============================  =====================================================  ==============================================================  ==================================================
id     severity                      failing case                                           fix                                                             covered by
=====  ============================  =====================================================  ==============================================================  ==================================================
R1     blocks psrr_wide              Miller Cc from gate to vout gives about 0 dB of         Cc into the ea's output cascode, gate damped to vin, chosen     psrr bench (25 points a decade, frequency of the
                                     rejection between crossover and gm_pass/C_L            on the linear deck (19.5 dB estimated at 8 uA)                   minimum printed), reduce.py notch test, compensation
                                                                                                                                                             deck
R2     blocks vout rows, pm          the diode stack alone sets fb from its capacitances    matched cap_cmim divider tuned for fb's strays, minimum load     divider_ratio row (met at tt, slow, fast)
                                                                                            from the reference
R3     blocks psrr_band              the pair's tail starves at slow with a low vref        vref near 0.80 V, hv pair 10u/5u                                 dc rows, an ea block bench is not built yet
R4     overstresses the reference    the rail follows a fast input ramp                     gate referred to vin, start-up pull-down below the ea's pull-up  startup_peak row, ramp bench
R5     blocks function rows          load-step droop with a slow ea                         Cc current buffer pulls the gate on a droop                      life bench, reduce.py droop tests
R6     blocks psrr_band              fu too low for 30 dB at 100 Hz                         tail and Cc set on the linear deck (65 dB estimated at 100 Hz)   psrr_band and pm rows
R7     lets high-line rows pass      source resistance divides the ripple                   ripple referred to the vin pin, 10 ohm source                    psrr bench at the pin; the 10 kohm comparison is pending
R8     lets settle and AC rows pass  a stuck rail or a zero-state operating point           start-up benches from zero, AC benches stop when their          startup_final row, 5 mV check in psrr and loop
                                                                                            operating point is 5 mV off the transient
R9     outside the input range       the pass conducts backwards when vin drops             stated in the datasheet                                          pause bench, pending
R10    cosmetic                      fb on the inverting input latches                      fb on the mirror-diode side, out rises with fb                   loop bench phase, startup_final
S1     lets settle pass wrongly      the divider's slow drift is read as the final value    capacitor units sized for fb's strays (0.006% at tt), the        divider_ratio row, startup bench
                                                                                            start-up bench runs 200 ms and takes its end as the DC state
S2     overstresses lv devices       isense or kick could put vin on an lv device           isense sourced from vout into an hv NMOS diode, kick only       ramp bench; the limiter's one lv pull-down sees at
                                                                                            pulled down, start-up and ea all sg13_hv                         most the gate of the sink, about 1.1 V at 1 mA
=====  ============================  =====================================================  ==============================================================  ==================================================
