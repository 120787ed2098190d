tyrian-twopath datasheet
========================

tyrian-twopath is a dual-band receive LNA in IHP SG13G2. The 2.4 GHz path and the 3 to 5 GHz path share one RF pin, one cascode and one source-follower output into 50 ohm. BAND picks the path and EN turns the whole macro on or off. A 100 uA reference current into IREF sets every bias.

Every figure on this page comes from the schematic of ``lna_core`` with the kit's estimated wire loads (``cparasitic``) and the six lumped coils. The drawn core is described under Layout in the README. Each table names the run that made it.

Operating conditions
--------------------

==========================  =====================================
Supply                      1.08 to 1.32 V, 1.2 V typical
Temperature                 -40 to 85 C
Source and load             50 ohm
Reference current           100 uA into ``iref``
Control levels              0 V and vdd on ``band`` and ``en``
==========================  =====================================

The four corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 85 C, wcs passives) and ff_cold (1.32 V, -40 C, bcs passives).

Performance by corner
---------------------

From ``signoff run signoff/tyrian_twopath.toml``, schematic.

=========================================  =========  ======  =======  ======  =======
Figure                                     Limit      tt      ss_cold  ss_hot  ff_cold
=========================================  =========  ======  =======  ======  =======
S21 at 2.4 GHz, low band (dB)              >= 10      13.39   13.60    12.02   14.49
NF at 2.4 GHz, low band (dB)               <= 3.5     2.39    1.95     3.07    1.80
S11 worst over 2.3 to 2.5 GHz (dB)         <= -7      -12.2   -13.4    -12.4   -12.7
S21 least over 3 to 5 GHz, high band (dB)  >= 8       13.72   13.95    12.58   14.49
NF greatest over 3 to 5 GHz (dB)           <= 4.5     3.00    2.51     3.79    2.30
S11 worst over 3 to 5 GHz (dB)             <= -7      -9.1    -9.5     -8.8    -9.7
K least, 0.1 to 30 GHz, low band           >= 1       16.3    19.4     21.9    12.8
K least, 0.1 to 30 GHz, high band          >= 1       11.8    13.8     15.3    9.5
\|delta\| greatest, 0.1 to 10 GHz           <= 1       0.88    0.87     0.86    0.90
Transient gain, lesser mode (dB)           >= 8       13.35   13.30    11.94   14.46
=========================================  =========  ======  =======  ======  =======

K stays least near 4.7 to 4.9 GHz in both sweeps, so the 10 GHz and 30 GHz figures agree. The power row holds 16 mismatch samples at tt, from 10.10 to 11.45 mW against 12 mW. The nominal tt figure is 10.60 mW in low-band mode.

.. image:: plots/lowband.png

.. image:: plots/highband.png

.. image:: plots/stability.png

The curves are drawn by ``doc/plots.py`` from ``make plots``.

Currents
--------

From the ``power`` bench in the same run. Bias includes the 100 uA reference.

=======================  ======  =======  ======  =======
Branch (mA)              tt      ss_cold  ss_hot  ff_cold
=======================  ======  =======  ======  =======
Low-band input device    5.38    4.75     4.77    6.04
High-band input device   5.22    4.59     4.64    5.84
Buffer                   2.99    2.76     2.83    3.15
Bias, low-band mode      0.47    0.44     0.44    0.50
Power (mW)               10.60   8.58     8.68    12.78
=======================  ======  =======  ======  =======

The idle input device carries under 0.02 uA at every corner. With EN low the supply carries 100 to 102 uA, almost all of it the reference. Over 16 mismatch samples the path current has a sigma of 0.24 mA (4.5%), more than the 2% the plan budgets. The power bench also prints the DC nodes. At ss_cold in low-band mode they are 0.30 V at the cascode source, 0.81 V at ``drain``, 0.36 V at the buffer source and 0.30 V at the path diode drain, which follows the cascode source as the replica cascode intends.

Noise contributors
------------------

Shares of F - 1 at ss_hot, from one ``.noise`` point of the band benches of ``make plots``, tabulated by ``doc/noise_table.py``. The ten RF cells of an input device are summed.

======================  =================  ================
Device                  2.4 GHz, low band  5 GHz, high band
======================  =================  ================
Input device            0.286              0.386
Cascode                 0.065              0.344
Gate coil Lg            0.208              0.183
Band switch             0.144              0.150
De-Q rppd               0.098              0.101
Buffer follower         0.054              0.065
Buffer damping rppd     0.057              0.033
rhigh gate feed         0.042              0.041
Buffer current source   0.031              0.040
Ls and L_load           0.028              0.033
Total F - 1             1.027 (3.07 dB)    1.395 (3.79 dB)
======================  =================  ================

In the high band the cascode is the second contributor at 5 GHz, because both input drains load the shared node.

Crossings
---------

From ``make crossings``, run once outside the sign-off, schematic.

=====================================  ======  ======  ==========
Figure                                 ss_bcs  ff_wcs  ff_hot_low
=====================================  ======  ======  ==========
S21 at 2.4 GHz (dB)                    11.65   14.76   12.39
NF at 2.4 GHz (dB)                     3.16    1.75    2.96
S11 worst, low band (dB)               -10.9   -14.3   -12.5
S21 least, high band (dB)              12.20   14.08   12.34
NF greatest, high band (dB)            3.82    2.29    3.67
S11 worst, high band (dB)              -8.4    -10.3   -9.6
K least, both bands                    12.7    11.2    12.4
Transient gain, lesser mode (dB)       11.65   14.50   12.36
Low-band input device current (mA)     4.78    6.03    5.45
=====================================  ======  ======  ==========

ss_bcs is ss at 1.08 V and 85 C with bcs passives, ff_wcs is ff at 1.32 V and -40 C with wcs passives, and ff_hot_low is ff at 1.08 V and 85 C with typical passives. Every row holds there too.

Mode changes
------------

The ``function`` bench starts with every node at 0 V. It ramps vdd and the 100 uA reference up in 20 ns, raises EN at 30 ns, raises BAND at 380 ns and lowers it again at 750 ns. EN and BAND have 100 ps edges through 100 ohm, and tones at 2.4 and 4.0 GHz (-40 dBm each) drive ``rfin`` through 50 ohm all the time. The gain of each mode is read at its own tone in a 50 ns window.

=========  =========  ==================  =======
Window     Mode       Opens               Tone
=========  =========  ==================  =======
enable     low band   300 ns after EN     2.4 GHz
rise       high band  260 ns after BAND   4.0 GHz
fall       low band   260 ns after BAND   2.4 GHz
=========  =========  ==================  =======

A run fails unless, in every window, the selected input device carries at least 4.4 mA, the idle one less than 1 uA, and the selected current is within 2% of its settled value when the window opens. The settled value of a mode is the mean over 360 to 370 ns after the BAND change into it. In a longer run at ss_cold without tones, with 1 us in each mode, the current moved by at most 0.12% after that span. The figure of the rows is the least gain of the three windows.

The window after power-up opens 40 ns later than the others, because the bias settles more slowly from a cold start. In that longer run the low-band input device was 2.15% short of its settled current 260 ns after EN and 0.83% short at 300 ns, against 1.0 to 1.3% 260 ns after a BAND edge.

From ``signoff sim signoff/tyrian_twopath.toml function --schematic`` at each corner.

=====================================  ======  =======  ======  =======
Figure                                 tt      ss_cold  ss_hot  ff_cold
=====================================  ======  =======  ======  =======
Gain, enable window (dB)               12.95   12.93    11.52   14.15
Gain, rise window (dB)                 15.82   16.15    14.76   16.59
Gain, fall window (dB)                 12.97   13.09    11.56   14.16
Settling error, enable window (%)      0.02    0.72     0.09    0.00
Settling error, rise window (%)        0.02    0.95     0.11    0.00
Settling error, fall window (%)        0.04    1.15     0.14    0.00
Selected device, enable window (mA)    5.41    4.89     4.93    5.95
Selected device, rise window (mA)      5.42    4.88     4.94    5.95
Selected device, fall window (mA)      5.40    4.88     4.92    5.95
Idle device, greatest (nA)             10.9    0.21     12.2    2.4
=====================================  ======  =======  ======  =======

The bench takes about 4 minutes of CPU time a corner on the schematic, 4.3 minutes at ss_cold. On the extracted core a run at ss_cold did not finish within the bench's 15 minutes.

Linearity
---------

The ``iip3`` bench drives two equal tones at 2.40 and 2.42 GHz through the 50 ohm source in low-band mode, at six levels from -50 to -25 dBm a tone. Each level is a separate transient from the operating point with 5 ps steps. The fundamentals and the third-order products at 2.38 and 2.44 GHz are read at ``rfout`` by a DFT over one 50 ns beat period, which starts 15 ns after the tones. Each figure is the mean power of its two tones. IIP3 is the input level plus half the distance between fundamental and products, referred to the available power of the source. It is read at -40 dBm a tone, where the products still rise 3 dB per dB.

From ``make iip3``, which simulates the schematic. The row iip3_lb is judged from the model once it is built, and this bench stands beside it outside the sign-off.

=====================================  ======  =======
Figure                                 tt      ss_cold
=====================================  ======  =======
Gain at -50 dBm a tone (dB)            12.99   13.15
IIP3 at -40 dBm a tone (dBm)           -7.15   -8.66
IM3 slope, -50 to -35 dBm (dB/dB)      3.01    3.01
IIP3 read at -25 dBm a tone (dBm)      -7.67   -9.74
=====================================  ======  =======

At ss_cold the intercept is 1.34 dB above the -10 dBm of the specification. Above -35 dBm a tone the reading falls. At -25 dBm the two-tone output peaks near 0.15 V, close to the 0.165 V that the follower's 3.3 mA can pull down into 50 ohm. The bench takes about 3 minutes of CPU time a corner.

.. image:: plots/iip3.png

Stability
---------

The ``ringdown`` bench kicks both ports with a 10 ps, 20 mV pulse and compares the peak-to-peak swing at ``rfout`` and ``buf_in`` 5 ns later with the first nanosecond. The ratio is at most 1.8e-4 at every corner, against a bound of 0.01.

Not yet measured
----------------

- The IIP3 row and the model's NF agreement wait for the two-port model.
- Only the low-band S21 at 2.4 GHz has been measured on the extracted core (under Layout in the README). Every other figure still comes from the schematic.
