Crossings, corners and mismatch
===============================

The four sign-off corners hold each supply at the process corner that makes it
hardest. The specification's ranges also allow the crossings below, which you
run outside CI. Every figure on this page comes from the macro with the drawn
A3 core as extracted and every other block as schematic, and every run
converged directly (no run log starts 'Transient op').

Crossings
---------

``make crossings`` runs the shortest bench of each block once at seven
crossings defined in corners/noa_vitals_crossings.toml, which includes the
sign-off configuration and adds the corners. ``gain`` covers the bias tree,
the gain string, A3 and the reference, ``swing`` and ``input_bias`` the op-amp
at the ends of its range, ``stability`` each loop, ``noise`` the input pair and
mirror, and ``wake`` the sequencer supply, the clamp and the start-up.

============================ ======= ======= ======= ======= =======
Crossing                     Process Supply  Temp.   res     cap
============================ ======= ======= ======= ======= =======
slow_cold_high               ss      1.32 V  0 °C    wcs     wcs
fast_hot_low                 ff      1.08 V  85 °C   bcs     bcs
fast_cold_low                ff      1.08 V  0 °C    bcs     bcs
sf_cold_low                  sf      1.08 V  0 °C    typical typical
fs_cold_low                  fs      1.08 V  0 °C    typical typical
slow_devices_fast_passives   ss      1.08 V  0 °C    bcs     bcs
fast_devices_slow_passives   ff      1.32 V  85 °C   wcs     wcs
============================ ======= ======= ======= ======= =======

The results below are from one run of the crossings on the op-amp's second
cut (``signoff sim corners/noa_vitals_crossings.toml gain swing input_bias
stability noise wake`` at the seven crossings, the benches of ``make
crossings``). Every run converged directly. Every row is met at every
crossing but two. The gain-80 swing reads 78.33 V/V at sf_cold_low against
78.4 V/V, and the loaded open-loop gain of A1 and A2 misses its 66 dB, as at
the corners; both are listed in signoff/pending. The noise stretch of 5 uVrms
is met at all seven.

================================ ====== ====== ====== ====== ====== ====== ======
Row                              ss     ff     ff     sf     fs     ss dev ff dev
                                 1.32 V 1.08 V 1.08 V 1.08 V 1.08 V bcs    wcs
                                 0 °C   85 °C  0 °C   0 °C   0 °C   0 °C   85 °C
================================ ====== ====== ====== ====== ====== ====== ======
Gain (V/V)                       19.96  19.91  19.95  19.94  19.96  19.95  19.92
Gain, gain 80 (V/V)              79.47  78.92  79.35  79.24  79.45  79.33  79.11
Swing gain (V/V)                 19.94  19.85  19.93  19.84  19.94  19.91  19.89
Swing gain, gain 80 (V/V)        79.30  78.41  79.11  78.33  79.28  79.00  78.86
Input bias (nA)                  0.30   1.44   1.07   0.74   0.35   0.24   1.78
Noise (uVrms)                    4.16   4.47   3.89   3.99   4.05   4.14   4.48
A1 and A2 margin (deg)           67.4   59.3   56.9   62.6   63.4   59.1   69.0
A1 and A2 margin, gain 80 (deg)  65.1   57.1   54.6   60.3   61.1   56.9   66.5
A3 margin (deg)                  76.6   72.3   70.7   74.0   74.2   72.2   76.4
Buffer margin (deg)              65.6   51.3   53.5   60.4   60.0   55.8   60.6
Loaded gain of A1, A2 (dB)       66.8   60.7   64.8   63.5   66.2   64.5   62.8
READY (us)                       32.47  31.47  31.47  31.47  32.47  31.47  33.47
OUT error at READY (mV)          0.08   0.07   0.05   0.06   0.06   0.05   0.11
================================ ====== ====== ====== ====== ====== ====== ======

The limits are those of the rows: gain and swing 19.6 V/V to 20.4 V/V
(78.4 V/V to 81.6 V/V at gain 80), input bias at most 2.5 nA, noise at most
8 uVrms, margins at least 45°, loaded gain at least 66 dB, READY at most 40 us
and its error at most 2 mV.

The table below is from one run of ``make crossings JOBS=6`` on the first cut
of the op-amp, before the second gain. Every row was met at every crossing,
except the noise stretch of 5 uVrms, which was missed at all seven.

======================= ============= ====== ====== ====== ====== ====== ====== ======
Row                     Limit         ss     ff     ff     sf     fs     ss dev ff dev
                                      1.32 V 1.08 V 1.08 V 1.08 V 1.08 V bcs    wcs
                                      0 °C   85 °C  0 °C   0 °C   0 °C   0 °C   85 °C
======================= ============= ====== ====== ====== ====== ====== ====== ======
Gain (V/V)              19.6 to 20.4  19.98  19.94  19.98  19.97  19.98  19.98  19.95
Swing gain (V/V)        19.6 to 20.4  19.97  19.87  19.96  19.81  19.97  19.95  19.92
Input bias (nA)         at most 2.5   0.37   1.69   1.24   0.87   0.42   0.29   2.09
Noise (uVrms)           at most 8     5.59   5.90   5.25   5.39   5.41   5.55   5.94
A1 and A2 margin (deg)  at least 45   60.7   52.9   50.8   55.9   56.5   52.8   60.1
A3 margin (deg)         at least 45   88.6   88.1   87.5   88.3   88.4   87.8   88.8
Buffer margin (deg)     at least 45   65.4   60.3   57.9   62.6   63.0   59.8   65.3
READY (us)              at most 40    32.47  31.47  31.47  31.47  32.47  31.47  33.47
OUT error at READY (mV) at most 2     0.39   0.20   0.38   0.38   0.39   0.40   0.15
======================= ============= ====== ====== ====== ====== ====== ====== ======

The one case that the crossings found is kept as a change to a bench. At
sf_cold_low the operating point of ``input_bias`` with the extracted core
failed gmin and source stepping and fell back to the transient one, which left
the 10 MOhm input nodes unsettled at 0.8 V and read 54.7 nA. ``input_bias`` and
``wake`` now set INP and INN near 0.25 V with a ``.nodeset`` before the
operating point, and the same crossing reads 0.87 nA, the figure that the
schematic gave.

Corners
-------

``make corners`` runs every per-corner bench (gain, swing, input_bias, noise,
current, isolation, wake, function and stability) at tt, ss and ff, 1.08 V and
1.32 V, 0 °C and 85 °C, with ss at wcs and ff at bcs passives, and prints one
table. The figures below are from one run of ``make corners JOBS=7`` (108
runs, 19 min 31 s on 8 cores): every run converged directly and printed its
figures, and every row is met at every combination, except the noise stretch.

=========================== ============ ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Figure                      Limit        tt     tt     tt     tt     ss     ss     ss     ss     ff     ff     ff     ff
                                         1.08 V 1.08 V 1.32 V 1.32 V 1.08 V 1.08 V 1.32 V 1.32 V 1.08 V 1.08 V 1.32 V 1.32 V
                                         0 °C   85 °C  0 °C   85 °C  0 °C   85 °C  0 °C   85 °C  0 °C   85 °C  0 °C   85 °C
=========================== ============ ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======
Gain (V/V)                  19.6 to 20.4 19.98  19.96  19.98  19.96  19.98  19.96  19.98  19.97  19.98  19.94  19.98  19.94
Swing gain (V/V)            19.6 to 20.4 19.96  19.90  19.97  19.94  19.96  19.86  19.97  19.94  19.96  19.87  19.97  19.88
Function gain (V/V)         19.6 to 20.4 19.96  19.94  19.96  19.94  19.96  19.94  19.96  19.94  19.96  19.91  19.96  19.92
Input bias (nA)             at most 2.5  0.61   0.73   0.76   0.91   0.29   0.31   0.37   0.38   1.24   1.69   1.54   2.09
Noise (uVrms)               at most 8    5.40   6.08   5.45   6.11   5.55   6.26   5.59   6.29   5.24   5.90   5.29   5.94
Supply current (uA)         see below    84.4   84.8   88.0   87.8   82.8   83.4   86.4   86.4   86.2   86.5   89.7   89.5
Power-down current (nA)     see below    0.93   14.9   2.17   19.0   0.26   6.64   0.69   8.83   3.44   45.4   7.23   55.2
Reset release (us)          none         2.57   2.77   2.75   2.98   2.95   3.14   3.15   3.39   2.19   2.39   2.36   2.56
Lowest CLAMP (share of VDD) at least 0.9  1.000  1.000  1.000  1.000  1.000  1.000  1.000  1.000  1.000  1.000  1.000  1.000
READY (us)                  at most 40   32.47  32.47  32.47  32.47  32.47  32.47  32.47  32.47  31.47  31.47  31.47  32.47
OUT error at READY (mV)     at most 2    0.40   0.42   0.44   0.16   0.31   0.93   0.39   0.43   0.38   0.20   0.41   0.34
A1 and A2 margin (deg)      at least 45  56.2   57.4   55.9   57.1   61.0   61.7   60.7   61.4   50.8   52.9   50.4   52.5
A3 margin (deg)             at least 45  88.4   88.8   87.9   88.3   89.0   89.3   88.6   88.9   87.5   88.1   87.0   87.6
Buffer margin (deg)         at least 45  62.7   64.1   60.4   62.1   67.3   68.1   65.4   66.4   57.9   60.3   55.2   59.4
A3 loaded gain (dB)         at least 66  85.2   81.3   85.8   81.8   85.4   82.3   86.0   83.1   85.1   76.5   85.6   74.7
=========================== ============ ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ====== ======

The specification states the supply current at typical, 1.2 V, 27 °C (at
most 120 uA) and the power-down current at fast, 1.32 V, 85 °C (at most
200 nA); the table shows both at every combination. The loaded gain is the
plan's budget, not a row. The lowest CLAMP is at least 0.99996 of VDD and the
highest READY at most 3.3e-5 of VDD at every combination.

An earlier run of ``make corners`` on the commit before the rail pull-down
found three runs that fell back to the transient operating point (``current``
and ``isolation`` in power-down at ss, 1.32 V, 0 °C, and the 0.3 V sweep of
``swing`` at tt, 1.32 V, 85 °C), and its corner table missed the figures that
``function`` prints from its post script. A second run, with the rail
pull-down first drawn at 0.5 um by 0.13 um, found ``wake`` and ``function`` at
ss, 85 °C stopping with "time reversal" in the d_cosim bridge, and
``isolation`` at ff, 1.08 V, 0 °C stopping before its paced window. Each is
mended; doc/failures.rst gives the causes.

Mismatch
--------

On the op-amp's second cut, the sign-off draw (CI) and two more draws of 100
runs at slow_cold (``signoff sim signoff/noa_vitals.toml mismatch --corner
slow_cold --samples 100`` with ``--seed 7`` and ``--seed 13``) each read both
gains at 0.2 V and 0.3 V. The sign-off draw gave a lowest CMRR of 69.77 dB
(gain 20) and 70.01 dB (gain 80), both at 0.2 V, and a largest offset of
1.09 mV over 99 runs; its run 38 found no operating point and run 76 fell
back to the transient one. Seed 7 had 6 fallbacks in 100, and seed 13 had
2, one of which (run 130050) found no operating point at all.
doc/failures.rst describes what was tried.

The figures below are from the first cut.

``make mc VDD=1.08`` runs 100 fixed-seed mismatch samples of the ``mismatch``
bench at slow, 1.08 V, 0 °C and prints the yield against each row.

=================================== =========== ===========================
Row                                 Limit       Result
=================================== =========== ===========================
CMRR at 50 Hz, every sample         at least 60 100 %, lowest 74.84 dB
                                    dB          (sample 46)
CMRR stretch, every sample          at least 70 100 %
                                    dB
Offset within ±5 mV                 98 % of the 100 %, largest 1.130 mV
                                    samples     (sample 82)
Runs that fell back to the          none        0 of 100
transient operating point
=================================== =========== ===========================

A second draw of 100 samples with another seed, at each end of the input
common-mode range (``signoff sim signoff/noa_vitals.toml mismatch --corner
slow_cold --samples 100 --seed 7 --at common=0.2``, and ``common=0.3``), gave
a lowest CMRR of 73.62 dB at 0.2 V and 77.75 dB at 0.3 V, a largest offset of
1.19 mV, and no fallback in 200 runs.
