Crossings
=========

The corners of the sign-off pair each MOS corner with its own supply, temperature and passive corner. The crossings below take the other combinations that the specification's ranges allow, on the top cell's extraction, outside CI. ``crossings/regulator.toml`` includes the sign-off configuration and adds four corners:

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

``signoff sim crossings/regulator.toml ref limleak clamp startup ramp loop psrr life dc pause gaps sag --corner sf,fs,slow_bcs,fast_wcs --samples 0``

Every row holds at all four corners but one. At slow_bcs and 8 uA the sag bench ends 2.8 ms after its sag to 0.8 V with the rail still rising, so it prints no figure, and the same run extended to 14 ms puts the rail back in its window only 2984 us after the return, over the 2000 us of sag_back (see the failure notes).

==============================================  ==========  =========================
row                                             worst       where
==============================================  ==========  =========================
vout_low (V)                                    1.123       fast_wcs, 8 uA, 0 C
vout_high (V)                                   1.267       slow_bcs, no load, 70 C
psrr_band (dB)                                  65.9        slow_bcs, 8 uA
psrr_wide (dB)                                  19.8        slow_bcs, 8 uA
pm (deg)                                        49.0        slow_bcs, 8 uA
settle (ms)                                     0.29        fs, no load
limiter_leak (nA)                               6.42        sf
clamp (V)                                       3.290       slow_bcs
function_low (V)                                1.068       fast_wcs
function_high (V)                               1.291       slow_bcs
startup_final, startup_corner, lowest (V)       1.133       fast_wcs, 8 uA
startup_final, startup_corner, highest (V)      1.259       slow_bcs, no load
startup_peak (V)                                1.324       slow_bcs, 8 uA, 3.0 V ramp
vref_range (V)                                  0.756       fast_wcs
min_load (nA)                                   86.3        slow_bcs
pause_peak (V)                                  1.266       slow_bcs, 8 uA, 3.0 V
pause_back (us)                                 22.8        slow_bcs, 0.8 uA, 3.0 V
pause_en (V)                                    0.014       sf, 0.8 uA, 3.0 V
gaps_peak (V)                                   1.259       slow_bcs, 0.8 uA
gaps_back (us)                                  57          slow_bcs, 8 uA
sag_peak (V)                                    1.262       slow_bcs, 0.8 uA (no figure at 8 uA)
sag_back (us)                                   2984        slow_bcs, 8 uA, in the 14 ms run
==============================================  ==========  =========================

The reference's current at fast_wcs (148.2 nA) is above 130 nA, a limit that applies at typical only. The longest times back, at slow_bcs and 8 uA, follow the deep gaps and the sag to 0.8 V. After that sag the reference, fed from the low rail, is left half running with the start-up released. The loop then holds fb within 20 mV of vref, but vref is only 0.52 to 0.57 V, so rail and reference climb together on about 15 nA of surplus.

Supply crossings
----------------

Slow and cold at 3.0 V: ``signoff sim crossings/regulator.toml startup loop psrr life pause gaps sag --corner slow --at vdd=3.0 --samples 0``

Fast and hot at 1.5 V: ``signoff sim crossings/regulator.toml startup loop psrr life pause gaps sag --corner fast --at vdd=1.5 --samples 0``

=========================================  ===============  ===============
row                                        slow, 3.0 V      fast, 1.5 V
=========================================  ===============  ===============
pm, 0 and 8 uA (deg)                       50.2 to 67.7     52.7 to 58.2
psrr_wide, 8 uA (dB)                       20.1             20.8
psrr_band, 8 uA (dB)                       71.1             65.2
settle, 0 and 8 uA (ms)                    0.07 to 0.11     0.44 to 0.48
life bench, vout (V)                       1.197 to 1.287   1.062 to 1.170
start-up, final vout, 0 and 8 uA (V)       1.258 to 1.259   1.133 to 1.134
pause, final vout (V)                      1.258 to 1.259   1.133
pause, peak after the gap (V)              1.259 to 1.263   1.137 to 1.138
pause, en after the return (V)             0.016            0.002
gaps, peak after the returns (V)           1.261 to 1.262   1.133
gaps, back in the window (us)              1.4 to 7.3       38 to 49
sag, peak after the returns (V)            1.262 to 1.266   1.138
sag, back in the window (us)               18 to 22         4 to 17
=========================================  ===============  ===============

Every row holds at both. The life bench's lowest vout at fast and 1.5 V, 1.062 V, is 6 mV inside the window, where the dips take the input from 1.7 to 1.5 V. The loop rows at the other crossings of temperature and supply are in the design notes.
