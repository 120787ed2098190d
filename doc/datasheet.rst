tyrian-twopath datasheet
========================

tyrian-twopath is a dual-band receive LNA in IHP SG13G2. The 2.4 GHz path and the 3 to 5 GHz path share one RF pin, one cascode and one source-follower output into 50 ohm. BAND picks the path and EN turns the whole macro on or off. A 100 uA reference current into IREF sets every bias.

The figures on this page come from the drawn and extracted ``lna_core`` with the six lumped coils, unless a table says otherwise, and each table names the run that made it. The core measures 300 um by 176 um. ``signoff run signoff/lna_core.toml`` finds it clean in DRC and LVS, and the README describes its floorplan and ports.

Operating conditions
--------------------

==========================  =====================================
Supply                      1.08 to 1.32 V, 1.2 V typical
Temperature                 -40 to 85 C
Source and load             50 ohm
Reference current           100 uA into ``iref``
Control levels              0 V and vdd on ``band`` and ``en``
==========================  =====================================

The five corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 85 C, wcs passives), ss_bcs (1.08 V, 85 C, bcs passives) and ff_cold (1.32 V, -40 C, bcs passives).

Performance by corner
---------------------

From ``signoff run signoff/tyrian_twopath.toml``, extracted core.

=========================================  =========  ======  =======  ======  ======  =======
Figure                                     Limit      tt      ss_cold  ss_hot  ss_bcs  ff_cold
=========================================  =========  ======  =======  ======  ======  =======
S21 at 2.4 GHz, low band (dB)              >= 10      13.33   13.48    11.87   11.75   14.57
NF at 2.4 GHz, low band (dB)               <= 3.5     2.28    1.87     2.97    2.97    1.68
S11 worst over 2.3 to 2.5 GHz (dB)         <= -7      -11.4   -12.1    -11.6   -10.7   -11.7
S21 least over 3 to 5 GHz, high band (dB)  >= 8       10.96   11.05    9.54    9.65    11.99
NF greatest over 3 to 5 GHz (dB)           <= 4.5     3.37    2.88     4.30    4.25    2.57
S11 worst over 3 to 5 GHz (dB)             <= -7      -8.9    -9.3     -8.5    -8.3    -9.8
K least, 0.1 to 30 GHz, low band           >= 1       11.6    11.4     14.4    14.4    10.2
K least, 0.1 to 30 GHz, high band          >= 1       10.5    10.2     12.8    12.8    9.1
\|delta\| greatest, 0.1 to 10 GHz           <= 1       0.89    0.89     0.87    0.89    0.91
Transient gain, least window (dB)          >= 8       13.30   13.19    11.79   11.74   14.55
=========================================  =========  ======  =======  ======  ======  =======

In the high band S21 is least and NF greatest at 5 GHz, and S11 is worst at 3 GHz, at every corner. The power row holds 16 mismatch samples at tt, from 10.7 to 11.54 mW against 12 mW. The input device current over 16 samples at each of the five corners spans 4.46 to 6.21 mA in the low band and 4.60 to 6.47 mA in the high band, against 4.4 to 6.6 mA.

The curves below come from ``make plots``, which runs both band benches at ss_hot on the extracted core (solid) and on the schematic (dashed), both with the lumped coils. We draw them at ss_hot because the high-band NF row has its least margin there, 0.20 dB at 5 GHz. The dotted lines are the limits.

.. image:: plots/lowband.png

.. image:: plots/highband.png

In the high band the extracted core loses gain and gains noise towards 5 GHz. At 5 GHz S21 is 9.54 dB against 13.96 dB on the schematic, and NF is 4.30 dB against 3.72 dB. In the low band the extracted core has up to 0.45 dB more S21 and up to 0.06 dB less NF than the schematic.

.. image:: plots/stability.png

The stability curves come from the same runs. K is least at ff_cold, as the table gives.

Currents
--------

From ``signoff sim signoff/tyrian_twopath.toml power --samples 0`` at each corner, extracted core. Each mode is an operating point. The buffer and bias currents are given together, because the extracted netlist renumbers its devices, and the bias includes the 100 uA reference.

============================  ======  =======  ======  ======  =======
Branch (mA)                   tt      ss_cold  ss_hot  ss_bcs  ff_cold
============================  ======  =======  ======  ======  =======
Low-band input device         5.31    4.83     4.85    4.86    5.85
High-band input device        5.46    4.94     4.98    4.98    6.01
Buffer and bias, low band     3.75    3.32     3.36    3.36    4.14
Power, greater mode (mW)      11.06   8.93     9.01    9.02    13.42
============================  ======  =======  ======  ======  =======

The power row is defined at 1.2 V and the typical corner, so the 13.42 mW at ff_cold (1.32 V) is outside its condition. The idle input device carries under 0.02 uA at every corner. With EN low the supply carries 100.0 to 100.2 uA, almost all of it the reference, and it comes within 1 uA of that level 38 to 73 ns after EN falls, as the mode changes below describe. The cascode source sits at 0.29 V and ``drain`` at 0.80 V at ss_cold in low-band mode.

Noise contributors
------------------

From ``make noise``, which runs both band benches at ss_hot on the extracted core and tabulates one ``.noise`` point of each with ``doc/noise_table.py``. Each entry is a share of F - 1.

The extracted netlist numbers its devices, so each device is put into its group by its model and the nets it connects. Drain and source count as a pair, since the layout may swap them. A device that fits no group stops the table. Every device of the idle input path, its coils included, is counted in the idle path. The table is refused unless the shares add up to the F - 1 of the noise point within 1%, and that point agrees with the bench's own sweep within 1%.

=====================  =================  ================
Group                  2.4 GHz, low band  5 GHz, high band
=====================  =================  ================
Input device           0.283              0.309
Gate coil Lg           0.203              0.308
De-Q rppd              0.115              0.075
Band switch            0.106              0.216
Cascode                0.073              0.369
Buffer follower        0.056              0.135
rhigh gate feed        0.039              0.059
Buffer damping rppd    0.033              0.014
Ls and L_load          0.029              0.024
Buffer current source  0.028              0.072
Idle path              0.006              0.102
Other (12 groups)      0.011              0.011
=====================  =================  ================
Sum of the shares      0.983 (2.97 dB)    1.694 (4.30 dB)
F - 1 of the bench     0.983 (2.97 dB)    1.694 (4.30 dB)
=====================  =================  ================

The other groups are each under 0.005 in both bands: L_peak, the rhigh that holds ``rfin`` at 0 V, the switch gate rhigh, the MIMs, the cascode and buffer gate feeds, the bias block, the gate clamp and the ties that the extraction adds to floating metal.

The 40 extracted fingers of an input device are summed. In the high band the cascode is the largest contributor at 5 GHz, because both input drains load the shared node.

The idle low-band path adds 0.102 at 5 GHz, against 0.005 when the same script reads the schematic run of ``make plots``. Most of it is the noise of its gate coil (0.069) and gate clamp (0.023), which ``make noise`` prints below the table. The extracted core holds 64 fF of wiring between ``rfin`` and ``sw_lb``, across the open low-band switch. In one run with that capacitor taken out of the extracted netlist, NF at 5 GHz fell from 4.30 to 3.79 dB at ss_hot and S21 rose from 9.54 to 9.83 dB.

Crossings
---------

From ``make crossings``, run once outside the sign-off, extracted core. The power bench was run without mismatch samples, as the target now does, after a first run with 16 samples had judged the power row at ff_wcs, where one sample read 12.01 mW at 1.2 V.

=====================================  ======  ==========
Figure                                 ff_wcs  ff_hot_low
=====================================  ======  ==========
S21 at 2.4 GHz (dB)                    14.65   12.34
NF at 2.4 GHz (dB)                     1.69    2.82
S11 worst, low band (dB)               -12.3   -11.5
S21 least, high band (dB)              11.91   9.75
NF greatest, high band (dB)            2.61    4.06
S11 worst, high band (dB)              -10.2   -9.3
K least, both bands, to 30 GHz         9.3     11.3
Transient gain, least window (dB)      14.42   12.32
Greatest idle input device (uA)        0.02    0.63
Power, greater mode (mW)               11.49   10.04
=====================================  ======  ==========

ff_wcs is ff at 1.32 V and -40 C with wcs passives, and ff_hot_low is ff at 1.08 V and 85 C with typical passives. ss at 85 C with bcs passives is the corner ss_bcs. Each bench runs once, without mismatch. The power row is defined at 1.2 V, so at ff_wcs the power bench runs at 1.2 V. At ff_hot_low the idle input device leaks 0.63 uA, within the function bench's 1 uA bound but the closest figure to it.

Mode changes
------------

The ``function`` bench starts with every node at 0 V. It ramps vdd and the 100 uA reference up in 20 ns, raises EN at 30 ns, raises BAND at 380 ns, lowers BAND again at 750 ns and lowers EN at 1130 ns. It ends 1.01 us after EN falls. EN and BAND have 100 ps edges through 100 ohm. Tones at 2.4 and 4.0 GHz (-40 dBm each) drive ``rfin`` through 50 ohm in bursts that start 3 ns before each window and end with it, so that the bias settles at long time steps in between. The gain of each mode is read at its own tone in a 6.25 ns window, 5 periods common to both tones. At tt this reads within 0.005 dB of a 25 ns window after a 6 ns lead, and within 0.03 dB of that window's figures at the other corners. Against a run held at 5 ps steps these gains read 0.06 dB low at 2.4 GHz and 0.28 dB low at 4.0 GHz.

=========  =========  ==================  =======
Window     Mode       Opens               Tone
=========  =========  ==================  =======
enable     low band   300 ns after EN     2.4 GHz
rise       high band  260 ns after BAND   4.0 GHz
fall       low band   260 ns after BAND   2.4 GHz
=========  =========  ==================  =======

A run fails unless, in every window, the selected input device carries at least 4.4 mA, the idle one less than 1 uA, and the selected current is within 2% of its settled value when the window opens. The settled value of a mode is the mean over 360 to 370 ns after the BAND change into it. In a longer run at ss_cold without tones, with 1 us in each mode, the current moved by at most 0.12% after that span. The figure of the rows is the least gain of the three windows.

The window after power-up opens 40 ns later than the others, because the bias settles more slowly from a cold start. In that longer run the low-band input device was 2.15% short of its settled current 260 ns after EN and 0.83% short at 300 ns, against 1.0 to 1.3% 260 ns after a BAND edge.

No tone reaches ``rfout`` between a BAND edge and the next burst, so the bench reads the output step of each edge there. The step is the largest excursion of ``rfout`` from its mean over the 10 ns before the edge, and the settling time is when ``rfout`` last leaves 1 mV of that mean. A run also fails if ``rfout`` has not settled when the next burst starts. The step is a positive pulse of 1 to 2 ns on both edges. The gate clamp turns the old input device off within 2 ns, while the new one comes up through its 4.3 kohm feed and carries only about 0.3 mA 30 ns after the edge, so the drain rises briefly and the follower passes its edge on. A tail of about -2 mV follows and sets the settling time.

The disabled supply current is the mean over 10 ns that start 100 ns and 1 us after EN falls. It includes the 100 uA reference, as does the current with EN held low (100.1 uA at tt, 100.0 to 100.2 uA over the corners). EN low turns every bias off actively:

- ``XMoff`` pulls the reference diode down, which stops the master leg.
- ``XMoff_pgate`` (PMOS, 4 um by 0.13 um) lifts the master PMOS gate ``pgate`` to vdd, which stops every copy leg within a few nanoseconds.
- ``XMoff_lb``, ``XMoff_hb`` and ``XMoff_nbias`` (NMOS, 2 um by 0.13 um, gates on ``en_b``) pull ``vb_lb``, ``vb_hb`` and ``nbias`` to vss.

The gate of each input device then empties through its 4.3 kohm feed with a time constant near 24 ns, which sets how fast the supply falls. The supply is within 1 uA of its 1 us level from 38 to 73 ns after EN falls, and 100 ns after the edge it lies 0.17 to 0.41 uA above the level with EN held low. With EN held low the gates of the input devices now sit at 0 V rather than at the voltage of their unbiased diodes, so at ss_hot the EN-low current fell from 111.5 to 100.2 uA. While EN is high the switches are off. An operating point of the schematic gives each of them at most 0.15 nA, and with them the path currents of the ``power`` bench moved by at most 15 nA and the buffer and bias current by at most 34 nA at any corner. Since ``pgate`` now starts from vdd when EN rises, the enable window at ss_cold opens 0.86% from the settled current, against 0.70% without the switches.

From ``signoff sim signoff/tyrian_twopath.toml function --corner tt,ss_cold,ss_hot,ss_bcs,ff_cold``, extracted core.

=====================================  ======  =======  ======  ======  =======
Figure                                 tt      ss_cold  ss_hot  ss_bcs  ff_cold
=====================================  ======  =======  ======  ======  =======
Gain, enable window (dB)               13.33   13.13    11.78   11.79   14.60
Gain, rise window (dB)                 14.63   14.83    13.32   13.33   15.61
Gain, fall window (dB)                 13.36   13.41    11.87   11.78   14.62
Settling error, enable window (%)      0.01    0.86     0.08    0.03    0.04
Settling error, rise window (%)        0.03    0.89     0.06    0.05    0.05
Settling error, fall window (%)        0.00    1.12     0.11    0.04    0.04
Selected device, enable window (mA)    5.31    4.79     4.85    4.86    5.85
Selected device, rise window (mA)      5.46    4.90     4.98    4.99    6.02
Selected device, fall window (mA)      5.31    4.78     4.85    4.86    5.85
Idle device, greatest (nA)             26      19       35      26      30
Output step, BAND rise (mV)            95.3    65.9     50.6    47.1    152.2
Output step, BAND fall (mV)            55.4    45.3     36.1    29.5    106.3
Settling to 1 mV, BAND rise (ns)       64      98       74      44      54
Settling to 1 mV, BAND fall (ns)       65      94       71      42      55
Supply, 100 ns after EN falls (uA)     100.4   100.2    100.6   100.6   100.2
Supply, 1 us after EN falls (uA)       100.1   100.0    100.2   100.3   100.1
Supply, EN held low (uA)               100.1   100.0    100.2   100.2   100.1
=====================================  ======  =======  ======  ======  =======

The last row comes from the ``power`` bench. The idle device reads up to 35 nA in the shorter window, still 28 times under its bound. The schematic gives a larger step at tt (113 mV on the rise, 93 mV on the fall), with the same settling time. In that run each corner took 73 to 82 s, two corners at a time.

Linearity
---------

The ``iip3`` bench drives two equal tones at 2.40 and 2.42 GHz through the 50 ohm source in low-band mode, at six levels from -50 to -25 dBm a tone. Each level is a separate transient from the operating point with 5 ps steps. The fundamentals and the third-order products at 2.38 and 2.44 GHz are read at ``rfout`` by a DFT over one 50 ns beat period, which starts 15 ns after the tones. Each figure is the mean power of its two tones. IIP3 is the input level plus half the distance between fundamental and products, referred to the available power of the source. It is read at -40 dBm a tone, where the products still rise 3 dB per dB.

From ``make iip3``, which simulates the schematic. The row iip3_lb is judged from the model once it is built, and this bench stands beside it outside the sign-off.

=====================================  ======  =======
Figure                                 tt      ss_cold
=====================================  ======  =======
Gain at -50 dBm a tone (dB)            12.88   13.05
IIP3 at -40 dBm a tone (dBm)           -7.19   -8.71
IM3 slope, -50 to -35 dBm (dB/dB)      3.01    3.01
IIP3 read at -25 dBm a tone (dBm)      -7.72   -9.81
=====================================  ======  =======

At ss_cold the intercept is 1.29 dB above the -10 dBm of the specification. Above -35 dBm a tone the reading falls. At -25 dBm the two-tone output peaks near 0.15 V, close to the 0.165 V that the follower's 3.3 mA can pull down into 50 ohm. The bench takes about 3 minutes of CPU time a corner.

.. image:: plots/iip3.png

Stability
---------

The ``ringdown`` bench kicks both ports with a 10 ps, 20 mV pulse and compares the peak-to-peak swing at ``rfout`` and ``buf_in`` 5 ns later with the first nanosecond. It runs at steps of at most 10 ps, which read both ratios within 9% of a 2 ps cap at every corner (5% at tt). From ``signoff sim signoff/tyrian_twopath.toml ringdown --corner tt,ss_cold,ss_hot,ss_bcs,ff_cold`` the ratio is at most 1.9e-4 (ss_hot) on the extracted core, against a bound of 0.01. Each corner took 24 to 32 s of ngspice time.

Not yet measured
----------------

- The IIP3 row and the model's NF agreement wait for the two-port model.
- The two-tone IIP3 comes from the schematic, not from the extracted core.
