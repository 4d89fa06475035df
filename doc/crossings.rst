Crossings
=========

The corners of the sign-off pair each MOS corner with its own supply, temperature and passive corner. The crossings below take the other combinations that the specification's ranges allow, on the schematic, outside CI. ``crossings/regulator.toml`` includes the sign-off configuration and adds four corners:

==========  =======  ========  =========  =====================
corner      process  vdd (V)   temp (C)   resistors, capacitors
==========  =======  ========  =========  =====================
sf          sf       2.0       27         typical
fs          fs       2.0       27         typical
slow_bcs    ss       1.5       0          bcs
fast_wcs    ff       3.0       70         wcs
==========  =======  ========  =========  =====================

Process and passive crossings
-----------------------------

``signoff sim crossings/regulator.toml ref divider limleak clamp startup ramp loop psrr life dc --corner sf,fs,slow_bcs,fast_wcs --samples 0``

Every row holds at all four corners except ``startup_peak``, which is open at the slow corner as well.

==========================================  ==========  ====================
row                                         worst       where
==========================================  ==========  ====================
vout_low (V)                                1.124       fast_wcs, 0 C
vout_high (V)                               1.269       slow_bcs, 70 C
psrr_band (dB)                              66.3        slow_bcs, 8 uA
psrr_wide (dB)                              13.6        slow_bcs, 8 uA
pm (deg)                                    55.3        slow_bcs, 8 uA
settle (ms)                                 0.27        fast_wcs, 8 uA
limiter_leak (nA)                           6.46        sf
clamp (V)                                   3.197       slow_bcs
function_low (V)                            1.074       fast_wcs
function_high (V)                           1.304       slow_bcs
startup_final, startup_corner, lowest (V)   1.135       fast_wcs
startup_final, startup_corner, highest (V)  1.260       slow_bcs
startup_peak (V)                            1.463       slow_bcs, 3.0 V ramp
divider_ratio (%)                           0.245       slow_bcs
vref_range (V)                              0.757       fast_wcs
min_load (nA)                               86.9        slow_bcs
==========================================  ==========  ====================

The reference's current at fast_wcs (148.9 nA) is above 130 nA, a limit that applies at typical only.

Supply crossings
----------------

Slow and cold at 3.0 V: ``signoff sim crossings/regulator.toml startup loop psrr life pause --corner slow --at vdd=3.0 --samples 0``

Fast and hot at 1.5 V: ``signoff sim crossings/regulator.toml startup loop psrr life pause --corner fast --at vdd=1.5 --samples 0``

=========================================  ===============  ===============
row                                        slow, 3.0 V      fast, 1.5 V
=========================================  ===============  ===============
pm, 0 and 8 uA (deg)                       73.0 to 74.5     67.1 to 80.0
psrr_wide, 8 uA (dB)                       13.9             15.1
psrr_band, 8 uA (dB)                       71.6             65.5
settle, 0 and 8 uA (ms)                    0.15 to 0.25     0.86 to 0.93
life bench, vout (V)                       1.203 to 1.297   1.065 to 1.186
start-up, final vout, 0 and 8 uA (V)       1.260            1.135
pause, final vout (V)                      1.260            1.135
pause, peak after the gap (V)              1.77 to 1.81     1.49 to 1.50
=========================================  ===============  ===============

Every row holds at both except ``pause_peak``, which is open at every corner. The start-up at fast and 1.5 V with a load, which stalled near 0.5 V with a 0.3u gate pull-down in the start-up, now completes (settle 0.93 ms).
