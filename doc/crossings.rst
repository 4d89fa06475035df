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

``signoff sim crossings/regulator.toml ref divider limleak clamp startup ramp loop psrr life dc pause gaps sag --corner sf,fs,slow_bcs,fast_wcs --samples 0 --schematic``

Every row holds at all four corners.

==============================================  ==========  =========================
row                                             worst       where
==============================================  ==========  =========================
vout_low (V)                                    1.124       fast_wcs, no load, 0 C
vout_high (V)                                   1.269       slow_bcs, no load, 70 C
psrr_band (dB)                                  66.3        slow_bcs, 8 uA
psrr_wide (dB)                                  17.4        slow_bcs, 8 uA
pm (deg)                                        57.1        slow_bcs, no load
settle (ms)                                     0.32        fs, no load
limiter_leak (nA)                               6.46        sf
clamp (V)                                       3.197       slow_bcs
function_low (V)                                1.068       fast_wcs
function_high (V)                               1.296       slow_bcs
startup_final, startup_corner, lowest (V)       1.135       fast_wcs, 8 uA
startup_final, startup_corner, highest (V)      1.260       slow_bcs, no load
startup_peak (V)                                1.316       slow_bcs, 8 uA, 3.0 V ramp
divider_ratio (%)                               0.245       slow_bcs
vref_range (V)                                  0.757       fast_wcs
min_load (nA)                                   86.9        slow_bcs
pause_peak (V)                                  1.262       slow_bcs, 8 uA, 3.0 V
pause_en (V)                                    0.014       slow_bcs, 0.8 uA, 3.0 V
gaps_peak (V)                                   1.260       slow_bcs, 0.8 uA
gaps_back (us)                                  458         slow_bcs, 8 uA
sag_peak (V)                                    1.262       slow_bcs, 8 uA
sag_back (us)                                   913         slow_bcs, 8 uA
==============================================  ==========  =========================

The reference's current at fast_wcs (148.9 nA) is above 130 nA, a limit that applies at typical only. The longest times back, at slow_bcs and 8 uA, follow the deep gaps and the sag to 0.8 V, after which the reference has stopped and the rail starts again.

Supply crossings
----------------

Slow and cold at 3.0 V: ``signoff sim crossings/regulator.toml startup loop psrr life pause gaps sag --corner slow --at vdd=3.0 --samples 0 --schematic``

Fast and hot at 1.5 V: ``signoff sim crossings/regulator.toml startup loop psrr life pause gaps sag --corner fast --at vdd=1.5 --samples 0 --schematic``

=========================================  ===============  ===============
row                                        slow, 3.0 V      fast, 1.5 V
=========================================  ===============  ===============
pm, 0 and 8 uA (deg)                       63.8 to 66.8     61.3 to 73.3
psrr_wide, 8 uA (dB)                       19.2             18.9
psrr_band, 8 uA (dB)                       71.6             65.8
settle, 0 and 8 uA (ms)                    0.09 to 0.12     0.55 to 0.78
life bench, vout (V)                       1.196 to 1.292   1.062 to 1.180
start-up, final vout, 0 and 8 uA (V)       1.260            1.135
pause, final vout (V)                      1.260            1.135
pause, peak after the gap (V)              1.260 to 1.261   1.135 to 1.136
pause, en after the return (V)             0.016 to 0.017   0.002
gaps, peak after the returns (V)           1.260            1.135
gaps, back in the window (us)              0.2 to 2.1       50 to 77
sag, peak after the returns (V)            1.260 to 1.263   1.136
sag, back in the window (us)               20 to 44         3 to 16
=========================================  ===============  ===============

Every row holds at both. The life bench's lowest vout at fast and 1.5 V, 1.062 V, is 6 mV inside the window, where the dips take the input from 1.7 to 1.5 V.
