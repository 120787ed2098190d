tyrian-twopath datasheet
========================

tyrian-twopath is a dual-band receive LNA in IHP SG13G2. The 2.4 GHz path and the 3 to 5 GHz path share one RF pin, one cascode and one source-follower output into 50 ohm. BAND picks the path and EN turns the whole macro on or off. A 100 uA reference current into ``iref`` sets every bias.

Every figure below names the run that made it and its source: the extracted layout (the drawn ``lna_core``, extracted by ``signoff``, with the six lumped coils), the schematic (the same blocks and coils, without wiring), or the model (the noisy two-port of ``model/``, built from block simulations of the schematic).

Pins
----

==========  =========  ===========================================  ==============================================
Pin         Direction  Level                                        Limits and notes
==========  =========  ===========================================  ==============================================
``rfin``    input      0 V DC, 50 ohm source                        held at 0 V by a 26 kohm rhigh, so it must see no DC bias
``rfout``   output     DC-blocked by 9.8 pF, into 50 ohm            26.7 ohm source resistance at tt, 2.4 GHz (model)
``band``    input      0 V selects 2.4 GHz, vdd selects 3 to 5 GHz  CMOS levels, drives one inverter and two rhigh feeds
``en``      input      vdd enables, 0 V turns every bias off        CMOS levels, drives one inverter and the turn-off switches
``iref``    input      100 uA sunk into the reference diode          the pin sits near 0.49 V at tt (schematic)
``vdd``     supply     1.08 to 1.32 V                               11.06 mW at 1.2 V and tt in high-band mode
``vss``     ground     0 V                                          one net for the substrate ties and every return
==========  =========  ===========================================  ==============================================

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

Drawn core
----------

The core measures 299.5 um by 176 um (52,717 um2). ``signoff run signoff/lna_core.toml`` finds it clean in DRC and LVS, extracts its capacitance and holds the extracted core with its coils to at least 10 dB of low-band S21 at five corners (11.80 dB at ss_bcs). Our own measurement in the macro's sign-off gives 5.44 um as the farthest distance from an N+ area to a substrate tie (LU.b allows 20 um) and no space below the wide-line rules. The README describes the floorplan and the ports. The picture is drawn by ``make layout-plot``.

.. image:: plots/layout.png

Performance by corner
---------------------

From ``signoff run signoff/tyrian_twopath.toml``, which ended in SIGNOFF PASS. The input device currents are the least and greatest of 16 mismatch samples at each corner. In the high band S21 is least and NF greatest at 5 GHz, and S11 is worst at 3 GHz, at every corner.

.. Printed by doc/performance_table.py from spec/values.csv and the model's logs of that run.

=======================================  ==========  ================  ============  ============  ============  ============  ============
Figure                                   Limit       Source            tt            ss_cold       ss_hot        ss_bcs        ff_cold
=======================================  ==========  ================  ============  ============  ============  ============  ============
S21 at 2.4 GHz, low band (dB)            >= 10       extracted         13.39         13.52         11.92         11.80         14.63
NF at 2.4 GHz, low band (dB)             <= 3.5      extracted         2.26          1.86          2.96          2.94          1.66
S11 worst, 2.3 to 2.5 GHz (dB)           <= -7       extracted         -11.7         -12.3         -11.8         -11.0         -12.0
S21 least, 3 to 5 GHz, high band (dB)    >= 8        extracted         11.20         11.32         9.83          9.85          12.22
NF greatest, 3 to 5 GHz (dB)             <= 4.5      extracted         3.01          2.53          3.86          3.90          2.29
S11 worst, 3 to 5 GHz (dB)               <= -7       extracted         -9.3          -9.7          -8.8          -8.6          -10.2
K least to 30 GHz, low band              >= 1        extracted         12.2          12.0          15.5          15.5          10.7
K least to 30 GHz, high band             >= 1        extracted         10.8          10.4          13.2          13.1          9.3
\|delta\| greatest to 10 GHz, low band   <= 1        extracted         0.89          0.89          0.87          0.89          0.91
\|delta\| greatest to 10 GHz, high band  <= 1        extracted         0.89          0.88          0.87          0.89          0.91
Ringing after 5 ns, low band             <= 0.01     extracted         9.5e-05       1.6e-04       1.9e-04       6.7e-05       8.4e-05
Ringing after 5 ns, high band            <= 0.01     extracted         6.6e-05       1.0e-04       1.4e-04       4.8e-05       6.7e-05
Transient gain, least window (dB)        >= 8        extracted         13.33         13.13         11.78         11.78         14.60
Input device current, low band (mA)      4.4 to 6.6  extracted         5.05 to 5.73  4.56 to 5.27  4.62 to 5.19  4.63 to 5.20  5.55 to 6.35
Input device current, high band (mA)     4.4 to 6.6  extracted         5.25 to 5.76  4.74 to 5.24  4.80 to 5.24  4.81 to 5.25  5.77 to 6.36
IIP3 at 2.4 GHz (dBm)                    >= -10      model             -6.97         -8.38         -7.24         -7.21         -6.76
Model NF less transistor NF (dB)         <= 0.5      model, extracted  0.058         0.029         0.028         0.060         0.069
=======================================  ==========  ================  ============  ============  ============  ============  ============

Power at 1.2 V and tt, greater mode, 16 mismatch samples on the extracted layout, from the same run: 10.84 to 11.49 mW against at most 12 mW. The input device currents are the least and greatest of 16 mismatch samples at each corner.

The curves below come from ``make plots``, which runs both band benches at ss_hot on the extracted layout (solid) and on the schematic (dashed). We draw them at ss_hot because the low-band NF row has its least margin there, 0.54 dB. The dotted lines are the limits.

.. image:: plots/lowband.png

.. image:: plots/highband.png

In the high band the extracted layout loses gain towards 5 GHz. At 5 GHz S21 is 9.83 dB against 13.96 dB on the schematic, and NF is 3.86 dB against 3.72 dB. The input cells' drain and source stripes put 106 and 119 fF between ``casc`` and each source, which the schematic lacks. We have not measured how much of the loss they cause. In the low band the extracted layout has 0.42 dB more S21 and 0.07 dB less NF than the schematic at 2.4 GHz.

.. image:: plots/stability.png

The stability curves come from the same runs. K is least at ff_cold, as the table gives.

Model
-----

The model (``python3 -m model``, the ``model`` bench of the sign-off) is one noisy two-port per band, the cascade of four stages in scikit-rf: the input network (the idle band switch, the band switch, the gate coil and C_blk), the input stage (gate feed, gate clamp, Cex, the input device and the source coil), the cascode stage (the idle input device on the shared node, the cascode with its gate network, the de-Q rppd with L_load, and L_peak) and the buffer (damping rppd, C_c, gate rhigh, follower, current source and C_out). Each element is a small-signal equation whose values come from block simulations of the schematic at the same corner:

- one operating point of the schematic macro in each mode sets the bias of every block;
- ``.ac`` of each piece of a block, cut from the block's own netlist, gives the switches' on-resistance and junctions, the MIMs, the resistors and the coils (Q = 10);
- ``.ac`` of the input device, the cascode and the follower at their bias, driving gate, drain and source in turn, is fitted by a lumped MOS (gate resistance, Cgs, Cgd, Cgb, gm, gmb, gds, Cdb, Csb), which must come within 2% of the largest measured admittance (0.44% for the input device at tt);
- ``.noise`` of each device's short-circuit drain current gives its channel noise, less the noise of its gate resistance;
- a DC sweep of each nonlinear device (input device, follower, current source) over plus and minus 40 mV at gate, drain and source gives its current's Taylor coefficients to the third order.

S21, S11 and NF follow from the cascade; NF is the IEEE figure with the source at 290 K. IIP3 comes from a Volterra analysis of the whole small-signal network with two tones at 2.40 and 2.42 GHz, in which the second-order currents of the three devices at the difference, the sum and twice each tone return through the network and mix again. The bench also runs ``.noise`` of the whole macro at 2.4 GHz on the extracted layout, and prints the difference as ``nf_error_db``. It takes about 15 s a corner.

From the same ``signoff run``. The transistor figures are the extracted layout's.

.. Printed by doc/performance_table.py from spec/values.csv and the model's logs of that run.

===================================  =====  =======  ======  ======  =======
Model figure                         tt     ss_cold  ss_hot  ss_bcs  ff_cold
===================================  =====  =======  ======  ======  =======
NF at 2.4 GHz, model (dB)            2.32   1.89     2.98    3.00    1.73
NF at 2.4 GHz, transistors (dB)      2.26   1.86     2.96    2.94    1.66
S21 at 2.4 GHz, model (dB)           13.11  13.28    11.68   11.55   14.36
S21 at 2.4 GHz, transistors (dB)     13.39  13.52    11.92   11.80   14.63
IIP3, model (dBm)                    -6.97  -8.38    -7.24   -7.21   -6.76
IIP3, input device alone (dBm)       3.41   -0.29    0.43    -0.12   4.24
IIP3, buffer alone (dBm)             -6.08  -7.19    -5.89   -5.82   -6.10
IIP3, the two cascaded (dBm)         -6.55  -7.99    -6.80   -6.86   -6.48
S21 least, 3 to 5 GHz, model (dB)    15.27  15.77    14.20   13.79   15.95
NF greatest, 3 to 5 GHz, model (dB)  2.96   2.45     3.68    3.74    2.30
gm, input device (mS)                60.2   61.4     53.4    53.5    68.5
Cgs, input device (fF)               242    251      232     232     260
gds, input device (mS)               3.73   3.84     4.18    4.17    3.25
Gate resistance (ohm)                6.75   6.96     7.04    7.04    6.58
Channel noise over 4kT gm            0.71   0.65     0.71    0.71    0.70
Second-order gm (mA/V2)              233    250      193     193     274
Third-order gm (mA/V3)               232    196      118     119     307
Buffer voltage gain, open (dB)       -2.16  -1.99    -2.16   -2.29   -2.15
Buffer output resistance (ohm)       26.7   26.6     29.8    30.2    24.0
===================================  =====  =======  ======  ======  =======

The model lies between the schematic and the extracted layout. At tt the schematic gives 12.88 dB of S21 and 2.36 dB of NF at 2.4 GHz (``signoff sim signoff/tyrian_twopath.toml lowband --corner tt --schematic``), the model 13.11 and 2.32 dB, and the extracted layout 13.39 and 2.26 dB. The high band of the model follows the schematic, not the extracted layout, because the model holds no wiring. The curves come from ``make plots`` at ss_hot.

.. image:: plots/model.png

Linearity
---------

The ``iip3`` bench (``make iip3``, outside the sign-off) drives two equal tones at 2.40 and 2.42 GHz through the 50 ohm source in low-band mode, at six levels from -50 to -25 dBm a tone, on the schematic. Each level is a separate transient from the operating point with 5 ps steps. The fundamentals and the third-order products at 2.38 and 2.44 GHz are read at ``rfout`` by a DFT over one 50 ns beat period, which starts 15 ns after the tones. Each figure is the mean power of its two tones. IIP3 is the input level plus half the distance between fundamental and products, referred to the available power of the source. It is read at -40 dBm a tone, where the products still rise 3 dB per dB. The bench takes about 3 minutes of CPU time a corner, and the plot is drawn by ``doc/iip3_plot.py``.

=====================================  ==========  ==========
Figure                                 tt          ss_cold
=====================================  ==========  ==========
Gain at -50 dBm a tone (dB)            12.88       13.05
IIP3 at -40 dBm a tone (dBm)           -7.19       -8.71
IM3 slope, -50 to -35 dBm (dB/dB)      3.01        3.01
IIP3 read at -25 dBm a tone (dBm)      -7.72       -9.81
IIP3 of the model (dBm)                -6.97       -8.38
=====================================  ==========  ==========

The model reads 0.22 dB above the two-tone transient at tt and 0.33 dB above it at ss_cold, both on the schematic's blocks. Above -35 dBm a tone the transient's reading falls. At -25 dBm the two-tone output peaks near 0.15 V, close to the 0.165 V that the follower's 3.3 mA can pull down into 50 ohm. The buffer sets most of the intercept: alone it gives -7.19 dBm at ss_cold and the input device alone -0.29 dBm. One probe run of the two-tone deck at tt and -40 dBm, which also saved ``buf_in``, put the intercept there near -1 dBm, where the model gives +3.3 dBm, so part of the agreement at ``rfout`` may be compensation. The model holds no capacitance nonlinearity.

.. image:: plots/iip3.png

Currents
--------

From ``signoff sim signoff/tyrian_twopath.toml power --corner tt,ss_cold,ss_hot,ss_bcs,ff_cold --samples 0``, extracted layout. Each mode is an operating point. The buffer and bias currents are given together, because the extracted netlist renumbers its devices, and the bias includes the 100 uA reference.

============================  ======  =======  ======  ======  =======
Branch (mA)                   tt      ss_cold  ss_hot  ss_bcs  ff_cold
============================  ======  =======  ======  ======  =======
Low-band input device         5.31    4.83     4.85    4.86    5.85
High-band input device        5.46    4.94     4.98    4.98    6.01
Buffer and bias, low band     3.75    3.32     3.36    3.36    4.14
Power, greater mode (mW)      11.06   8.93     9.01    9.02    13.42
============================  ======  =======  ======  ======  =======

The power row is defined at 1.2 V and the typical corner, so the 13.42 mW at ff_cold (1.32 V) is outside its condition. The idle input device carries under 0.02 uA at every corner. The cascode source sits at 0.29 V and ``drain`` at 0.80 V at ss_cold in low-band mode.

Noise contributors
------------------

From ``make noise``, which runs both band benches at ss_hot on the extracted layout and tabulates one ``.noise`` point of each with ``doc/noise_table.py``. Each entry is a share of F - 1.

The extracted netlist numbers its devices, so each device is put into its group by its model and the nets it connects. Drain and source count as a pair, since the layout may swap them. A device that fits no group stops the table. Every device of the idle input path, its coils included, is counted in the idle path. The table is refused unless the shares add up to the F - 1 of the noise point within 1%, and that point agrees with the bench's own sweep within 1%.

=====================  =================  ================
Group                  2.4 GHz, low band  5 GHz, high band
=====================  =================  ================
Input device           0.282              0.311
Gate coil Lg           0.202              0.233
De-Q rppd              0.114              0.071
Band switch            0.106              0.165
Cascode                0.072              0.341
Buffer follower        0.055              0.127
rhigh gate feed        0.039              0.052
Buffer damping rppd    0.033              0.013
Ls and L_load          0.029              0.021
Buffer current source  0.028              0.067
Idle path              0.004              0.021
Other (12 groups)      0.011              0.011
Sum of the shares      0.975 (2.96 dB)    1.432 (3.86 dB)
F - 1 of the bench     0.975 (2.96 dB)    1.432 (3.86 dB)
=====================  =================  ================

The other groups are each under 0.005 in both bands: L_peak, the rhigh that holds ``rfin`` at 0 V, the switch gate rhigh, the MIMs, the cascode and buffer gate feeds, the bias block, the gate clamp and the ties that the extraction adds to floating metal. The 40 extracted fingers of an input device are summed. In the high band the cascode is the largest contributor at 5 GHz, because both input drains load the shared node. The idle path's 0.021 at 5 GHz is mostly its gate coil (0.012) and gate clamp (0.005), reached through the 26 fF that remain across the open low-band switch.

Mode changes
------------

The ``function`` bench starts with every node at 0 V. It ramps vdd and the 100 uA reference up in 20 ns, raises EN at 30 ns, raises BAND at 380 ns, lowers BAND again at 750 ns and lowers EN at 1130 ns. It ends 1.01 us after EN falls. EN and BAND have 100 ps edges through 100 ohm. Tones at 2.4 and 4.0 GHz (-40 dBm each) drive ``rfin`` through 50 ohm in bursts that start 3 ns before each window and end with it, so that the bias settles at long time steps in between. The gain of each mode is read at its own tone in a 6.25 ns window, 5 periods common to both tones. At tt this reads within 0.005 dB of a 25 ns window after a 6 ns lead, and within 0.03 dB of that window's figures at the other corners.

=========  =========  ==================  =======
Window     Mode       Opens               Tone
=========  =========  ==================  =======
enable     low band   300 ns after EN     2.4 GHz
rise       high band  260 ns after BAND   4.0 GHz
fall       low band   260 ns after BAND   2.4 GHz
=========  =========  ==================  =======

A run fails unless, in every window, the selected input device carries at least 4.4 mA, the idle one less than 1 uA, and the selected current is within 2% of its settled value when the window opens. The settled value of a mode is the mean over 360 to 370 ns after the BAND change into it. In a longer run at ss_cold without tones, with 1 us in each mode, the current moved by at most 0.12% after that span. The figure of the rows is the least gain of the three windows. The window after power-up opens 40 ns later than the others, because the bias settles more slowly from a cold start.

No tone reaches ``rfout`` between a BAND edge and the next burst, so the bench reads the output step of each edge there. The step is the largest excursion of ``rfout`` from its mean over the 10 ns before the edge, and the settling time is when ``rfout`` last leaves 1 mV of that mean. A run also fails if ``rfout`` has not settled when the next burst starts. The step is a positive pulse of 1 to 2 ns on both edges. The gate clamp turns the old input device off within 2 ns, while the new one comes up through its 4.3 kohm feed and carries only about 0.3 mA 30 ns after the edge, so the drain rises briefly and the follower passes its edge on. A tail of about -2 mV follows and sets the settling time. A receiver should blank its input for about 100 ns after a BAND change.

The disabled supply current is the mean over 10 ns that start 100 ns and 1 us after EN falls. It includes the 100 uA reference. EN low turns every bias off actively:

- ``XMoff`` pulls the reference diode down, which stops the master leg.
- ``XMoff_pgate`` lifts the master PMOS gate ``pgate`` to vdd, which stops every copy leg within a few nanoseconds.
- ``XMoff_lb``, ``XMoff_hb`` and ``XMoff_nbias`` pull ``vb_lb``, ``vb_hb`` and ``nbias`` to vss.

The gate of each input device then empties through its 4.3 kohm feed with a time constant near 24 ns, which sets how fast the supply falls. While EN is high the switches are off, and an operating point of the schematic gives each of them at most 0.15 nA.

From ``signoff run signoff/tyrian_twopath.toml``, extracted layout.

=====================================  ======  =======  ======  ======  =======
Figure                                 tt      ss_cold  ss_hot  ss_bcs  ff_cold
=====================================  ======  =======  ======  ======  =======
Gain, enable window (dB)               13.33   13.13    11.78   11.79   14.60
Gain, rise window (dB)                 14.63   14.83    13.32   13.33   15.61
Gain, fall window (dB)                 13.36   13.42    11.87   11.78   14.61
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
=====================================  ======  =======  ======  ======  =======

One run of the function bench on the schematic at tt gave a larger step (113 mV on the rise, 93 mV on the fall), with the same settling time.

Crossings
---------

From ``make crossings``, run once outside the sign-off, extracted layout. Each bench runs once, without mismatch. ff_wcs is ff at 1.32 V and -40 C with wcs passives, and ff_hot_low is ff at 1.08 V and 85 C with typical passives. The power row is defined at 1.2 V, so at ff_wcs the power bench runs at 1.2 V.

=====================================  ======  ==========
Figure                                 ff_wcs  ff_hot_low
=====================================  ======  ==========
S21 at 2.4 GHz (dB)                    14.69   12.39
NF at 2.4 GHz (dB)                     1.68    2.80
S11 worst, low band (dB)               -12.2   -11.7
S21 least, high band (dB)              12.19   9.97
NF greatest, high band (dB)            2.27    3.69
S11 worst, high band (dB)              -10.7   -9.7
K least, both bands, to 30 GHz         9.5     11.6
Ringing after 5 ns, both bands         1.3e-4  1.1e-4
Transient gain, least window (dB)      14.38   12.34
Greatest idle input device (uA)        0.03    0.61
Supply 1 us after EN falls (uA)        100.1   103.7
Power, greater mode (mW)               11.49   10.04
=====================================  ======  ==========

At ff_hot_low the idle input device leaks 0.61 uA in the function bench, within its 1 uA bound but the closest figure to it, and the disabled supply carries 3.7 uA above the reference.

Stability
---------

The ``ringdown`` bench kicks both ports with a 10 ps, 20 mV pulse and compares the peak-to-peak swing at ``rfout`` and ``buf_in`` 5 ns later with the first nanosecond. It runs at steps of at most 10 ps, which read both ratios within 9% of a 2 ps cap at every corner (5% at tt). The ratio is at most 1.9e-4 (ss_hot) on the extracted layout in the sign-off, against a bound of 0.01.

Not measured
------------

- The two-tone IIP3 runs on the schematic only; on the extracted layout its first level alone took 170 s.
- No input compression point, blocker response or out-of-band rejection is measured.
- The noise contributors are taken at ss_hot only.
- The model holds no wiring of the drawn core and no capacitance nonlinearity, and its IIP3 is checked against the transient at tt and ss_cold only.
- The leakage of the turn-off switches while EN is high comes from one operating point of the schematic.
- ESD at the pins belongs to the chip's pads and is not part of the macro.
