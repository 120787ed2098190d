tyrian-twopath datasheet
========================

tyrian-twopath is a dual-band receive LNA in IHP SG13G2. The 2.4 GHz path and the 3 to 5 GHz path share one RF pin, one cascode and one source-follower output into 50 ohm. BAND picks the path and EN turns the whole macro on or off. A 100 uA reference current into ``iref`` sets every bias.

Every figure below names the run that made it and its source: the drawn cells (the drawn ``lna_core``, extracted by ``signoff`` and with the fingers of each RF cell merged back into the cell as drawn by ``make netlist``, simulated with the six lumped coils), the schematic (the same blocks and coils, without wiring), or the model (the noisy two-port of ``model/``, built from block simulations of the schematic).

Pins
----

==========  =========  ===========================================  ==============================================
Pin         Direction  Level                                        Limits and notes
==========  =========  ===========================================  ==============================================
``rfin``    input      0 V DC, 50 ohm source                        held at 0 V by a 26 kohm rhigh, so it must see no DC bias
``rfout``   output     DC-blocked by 9.8 pF, into 50 ohm            25.8 ohm source resistance at tt, 2.4 GHz (model)
``band``    input      0 V selects 2.4 GHz, vdd selects 3 to 5 GHz  CMOS levels, drives one inverter and two rhigh feeds
``en``      input      vdd enables, 0 V turns every bias off        CMOS levels, drives one inverter and the turn-off switches
``iref``    input      100 uA sunk into the reference diode          the pin sits at 0.49 V at tt (an operating point of the schematic)
``vdd``     supply     1.08 to 1.32 V                               11.54 mW at 1.2 V and tt in high-band mode (drawn cells)
``vss``     ground     0 V                                          one net for the substrate ties and every return, ported beside the buffer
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

Modes and large signals
=======================

``byp`` selects a bypass of about 6 dB of loss: a resistive T pad of two 40 um sg13_lv switches and an 87 ohm rppd between ``rfin`` and ``rfout``, with the LNA's bias off and an output switch of 240 um opening the buffer from ``rfout``. ``doc/bypass.rst`` gives the plan, its review and its budgets, and the README gives the truth table of EN, BAND and BYP. The rest of this datasheet, from the drawn core on, was written from the sign-off before the bypass and has not been redone; the output switch costs about 0.5 dB of S21 in the LNA modes.

Figures by mode, on the drawn cells with the bypass drawn, from an intermediate state of the layout before its last change (the ``rfin`` plate opened between the band switches, 4 fF less on ``rfin``, and the foot of the buffer's vss rail widened), from single runs of ``signoff sim signoff/tyrian_twopath.toml BENCH --corner CORNER`` outside the sign-off, at the corner named. CI runs every one of these benches at every corner, and its ``signoff run`` prints the worst of each.

=============================================  ==============  ==============  ==============  ================================
Figure                                         LNA, 2.4 GHz    LNA, 3 to 5     Bypass          Run
=============================================  ==============  ==============  ==============  ================================
S21 (dB)                                       12.60           12.92 least     -6.46 to -6.88  ``lowband``, ``highband``, ``bypass`` at ss_bcs
NF (dB)                                        3.01            3.48 greatest                   ``lowband``, ``highband`` at ss_bcs
S11, worst in band (dB)                        -10.3           -7.17           -11.0           the same, bypass over 2.3 to 5 GHz
S22, worst in band (dB)                                                        -13.7           ``bypass`` at ss_bcs
K least, 0.1 to 10 GHz                         33.2            14.7            2.23            the same
IIP3 (dBm)                                     -7.24 (model)                   +23.5           ``model`` at ss_bcs, ``iip3_bypass`` at tt
Input P1dB (dBm)                               -18.8           -24.6 at 4 GHz  4 or more       ``p1db_lb``, ``p1db_hb`` at tt, ``p1db_bypass`` at ss_cold
Supply current (uA)                                                            100.0           ``modes`` at ss_cold
=============================================  ==============  ==============  ==============  ================================

The bypass P1dB is a lower bound: no level up to +4 dBm compressed the pad by 1 dB (0.22 dB at +4 dBm). Above that level the gain drifts between the bench's two windows, since the open switches rectify on the negative peaks, and the bench reads no level it cannot settle. The bypass IIP3 is read from tones of -5 dBm at 2.44 and 2.48 GHz, with the products rising 3.02 dB per dB from -10 to -5 dBm; at 0 dBm a tone it reads +22.0 dBm. The model's bypass, the pad's switches and shunt from block simulations, reads -6.39 and -6.47 dB of S21 at 2.44 and 4 GHz at ss_bcs against -6.47 and -6.67 dB on the drawn cells, and +23.1 dBm of IIP3 from the switches' channels alone.

Mode changes, from ``modes`` at ss_cold on the drawn cells: 1 us after each edge (BYP rising and falling in each band, EN falling and rising in bypass) the gain stands at most 0.039 dB from its value 400 ns later, where the row allows 0.5 dB. The off mode's gain is -65.9 dB at 2.4 GHz and -57.2 dB at 4.0 GHz.

Large signals of the LNA modes on the drawn cells, from the benches ``p1db_lb``, ``p1db_hb``, ``blocker_lb`` and ``blocker_hb`` at each corner, run outside the sign-off before the bypass was added. The blockers stand 10 MHz off the named frequencies (5.49 GHz against a 2.44 GHz wanted tone, 2.45 GHz against 3.5 GHz), so that both tones repeat within a short window. No row holds these yet.

=============================================  ======  =======  ======  ======  =======
Figure                                         tt      ss_cold  ss_hot  ss_bcs  ff_cold
=============================================  ======  =======  ======  ======  =======
Input P1dB, low band at 2.44 GHz (dBm)         -18.78  -20.26   -18.80  -18.39  -18.96
Input P1dB, high band at 4.0 GHz (dBm)         -24.62  -25.59   -23.98  -24.41  -25.46
Gain lost to a -20 dBm blocker, low band (dB)  0.090   0.115    0.076   0.092   0.111
Gain lost to a -20 dBm blocker, high band (dB) 3.22    3.98     2.78    2.17    3.90
=============================================  ======  =======  ======  ======  =======

Survival at ff_cold, 0 dBm for 50 ns: in the LNA modes the follower's gate reaches 2.66 V (low band) and 2.62 V (high band) against its bulk, over the kit's 1.65 V, and in bypass the largest is 1.57 V (``survival`` at ff_cold on the drawn cells with the bypass). The two LNA rows stand open in ``signoff/pending``.

Drawn core
----------

The core measures 299.5 um by 176 um (52,717 um2). ``signoff run signoff/lna_core.toml`` finds it clean in DRC and LVS, extracts its capacitance and holds the drawn cells with their coils to at least 10 dB of low-band S21 at five corners (13.08 dB at ss_bcs). Our own measurement in the macro's sign-off gives 5.44 um as the farthest distance from an N+ area to a substrate tie (LU.b allows 20 um) and no space below the wide-line rules. The README describes the floorplan and the ports. The picture is drawn by ``make layout-plot``.

.. image:: plots/layout.png

The sign-off simulates the drawn cells rather than signoff's own netlist, which writes every finger of an RF cell as a device of its own. The kit's RF model adds a fixed gate resistance to every instance and lengthens a device of fewer than three fingers, so the fingers alone read about 326 fF and 2.1 ohm for an input device at tt, against 242 fF and 4.8 ohm for its cells as drawn. ``layout/merge_fingers.py`` merges the fingers of each row back into the schematic's cells on the same nets, with their diffusion areas and perimeters summed per net and every wiring capacitor kept.

Wiring of the RF nodes in the drawn cells, against the wire load that the schematic carried before the core was drawn. From ``python3 doc/wiring_table.py build/drawn/lna_core.spice`` on the netlist of the signed-off run. Coupling to the other nets is counted in the drawn total.

=============  ======================  =======================  ==========  ====================  =====================
Node           Between                 Schematic estimate (fF)  Drawn (fF)  Of which to vss (fF)  Largest coupling (fF)
=============  ======================  =======================  ==========  ====================  =====================
``rfin``       RF input                40                       64.7        10.0                  26.5 to ``sw_hb``
``sw_lb``      low-band switch to Lg   25                       41.5        16.6                  20.2 to ``rfin``
``sw_hb``      high-band switch to Lg  25                       42.6        11.0                  26.5 to ``rfin``
``xlb_g``      low-band gate           20                       87.5        57.9                  13.5 to ``src_lb``
``xhb_g``      high-band gate          20                       86.2        57.9                  12.3 to ``src_hb``
``src_lb``     low-band source         15                       100.2       40.3                  44.8 to ``casc``
``src_hb``     high-band source        15                       99.6        24.7                  49.9 to ``casc``
``casc``       shared cascode node     30                       209.5       48.4                  49.9 to ``src_hb``
``xcas_cg``    cascode gate            none                     50.0        30.6                  10.6 to ``drain``
``drain``      cascode drain           30                       74.7        16.1                  42.4 to ``casc``
``buf_in``     L_peak to damping rppd  20                       7.7         4.3                   3.0 to ``xbuf_in_d``
``xbuf_in_d``  damping rppd to C_c     15                       14.5        6.8                   3.4 to ``xbuf_bg``
``xbuf_bg``    follower gate           none                     36.3        22.3                  5.6 to ``vdd``
``xbuf_bs``    follower source         25                       132.8       43.2                  66.1 to ``vdd``
``rfout``      RF output               25                       73.8        63.2                  10.6 to ``xbuf_bs``
=============  ======================  =======================  ==========  ====================  =====================

The gates' 58 fF to vss are their Metal3 trunks and the Metal5 runs to the DC-block capacitors. The follower source's coupling to vdd lies across its own drain and source straps, and ``rfout`` carries the bottom plates of the two output MIMs.

Performance by corner
---------------------

From ``signoff run signoff/tyrian_twopath.toml``, which ended in SIGNOFF PASS. The input device currents are the least and greatest of 16 mismatch samples at each corner. In the high band S21 is least and NF greatest at 5 GHz, and S11 is worst at 3 GHz, at every corner. The drawn-cell targets and the current-density row are project rows, held like the specification's.

.. Printed by doc/performance_table.py from spec/values.csv and the model's logs of that run.

==============================================  ==========  ==================  ============  ============  ============  ============  ============
Figure                                          Limit       Source              tt            ss_cold       ss_hot        ss_bcs        ff_cold
==============================================  ==========  ==================  ============  ============  ============  ============  ============
S21 at 2.4 GHz, low band (dB)                   >= 10       drawn cells         14.72         14.88         13.22         13.08         15.97
NF at 2.4 GHz, low band (dB)                    <= 3.5      drawn cells         2.29          1.88          2.97          2.98          1.71
S11 worst, 2.3 to 2.5 GHz (dB)                  <= -7       drawn cells         -11.6         -12.7         -12.3         -10.5         -11.2
S21 least, 3 to 5 GHz, high band (dB)           >= 8        drawn cells         14.71         14.93         13.21         13.57         15.94
NF greatest, 3 to 5 GHz (dB)                    <= 4.5      drawn cells         2.69          2.20          3.38          3.44          2.08
S11 worst, 3 to 5 GHz (dB)                      <= -7       drawn cells         -8.1          -8.2          -7.8          -7.4          -8.5
S21 least, high band, drawn-cell target (dB)    >= 12       drawn cells         14.71         14.93         13.21         13.57         15.94
NF greatest, high band, drawn-cell target (dB)  <= 3.5      drawn cells         2.69          2.20          3.38          3.44          2.08
K least to 30 GHz, low band                     >= 1        drawn cells         26.2          32.1          35.8          27.1          19.8
K least to 30 GHz, high band                    >= 1        drawn cells         12.1          11.7          15.3          13.2          9.8
\|delta\| greatest to 10 GHz, low band          <= 1        drawn cells         0.90          0.89          0.87          0.89          0.91
\|delta\| greatest to 10 GHz, high band         <= 1        drawn cells         0.89          0.89          0.87          0.89          0.91
Ringing after 5 ns, low band                    <= 0.01     drawn cells         7.1e-05       1.2e-04       1.6e-04       4.6e-05       2.8e-05
Ringing after 5 ns, high band                   <= 0.01     drawn cells         4.6e-05       7.6e-05       9.3e-05       3.3e-05       1.7e-05
Transient gain, least window (dB)               >= 8        drawn cells         14.68         14.58         13.17         13.08         15.96
Input device current, low band (mA)             4.4 to 6.6  drawn cells         5.15 to 5.67  4.62 to 5.15  4.72 to 5.19  4.73 to 5.20  5.60 to 6.18
Input device current, high band (mA)            4.4 to 6.6  drawn cells         5.32 to 5.70  4.80 to 5.17  4.90 to 5.24  4.90 to 5.25  5.79 to 6.19
DC paths over the kit's current density         <= 0        drawn cells         0             0             0             0             0
IIP3 at 2.4 GHz (dBm)                           >= -10      model               -7.24         -8.54         -7.50         -7.43         -6.93
Model NF less transistor NF (dB)                <= 0.5      model, drawn cells  0.054         0.051         0.065         0.064         0.043
==============================================  ==========  ==================  ============  ============  ============  ============  ============

Power at 1.2 V and tt, greater mode, 16 mismatch samples, drawn cells: 11.35 to 11.74 mW against at most 12 mW. The input device currents are the least and greatest of 16 mismatch samples at each corner.

Power at 1.2 V and tt, greater mode, 16 mismatch samples, drawn cells: 11.35 to 11.74 mW against at most 12 mW. The input device currents are the least and greatest of 16 mismatch samples at each corner.

The curves below come from ``make plots``, which runs both band benches at ss_hot on the drawn cells (solid) and on the schematic (dashed). We draw them at ss_hot, where high-band S21 is least and low-band NF is within 0.01 dB of its worst. The dotted lines are the limits.

.. image:: plots/lowband.png

.. image:: plots/highband.png

The high band is tuned on the drawn cells, not on the schematic. At 5 GHz the drawn cells give 13.21 dB of S21 and 3.38 dB of NF, and the schematic 15.20 and 3.81 dB. The schematic's high-band S11 reaches -5.87 dB at 5 GHz, outside the specification's -7 dB, which no row judges, since every row simulates the drawn cells. In the low band the drawn cells have 1.16 dB more S21 and 0.11 dB less NF than the schematic at 2.4 GHz (13.22 and 2.97 dB against 12.06 and 3.09 dB). The drawn wiring that the schematic lacks and the larger cascode gate capacitor both raise the gain, so the two no longer agree as closely as before the redraw.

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

S21, S11 and NF follow from the cascade; NF is the IEEE figure with the source at 290 K. IIP3 comes from a Volterra analysis of the whole small-signal network with two tones at 2.40 and 2.42 GHz, in which the second-order currents of the three devices at the difference, the sum and twice each tone return through the network and mix again. The bench also runs ``.noise`` of the whole macro at 2.4 GHz on the drawn cells, and prints the difference as ``nf_error_db``. It takes about 15 s a corner.

From the same ``signoff run``. The transistor figures are those of the drawn cells.

.. Printed by doc/performance_table.py from spec/values.csv and the model's logs of that run.

===================================  =====  =======  ======  ======  =======
Model figure                         tt     ss_cold  ss_hot  ss_bcs  ff_cold
===================================  =====  =======  ======  ======  =======
NF at 2.4 GHz, model (dB)            2.34   1.93     3.04    3.04    1.75
NF at 2.4 GHz, transistors (dB)      2.29   1.88     2.97    2.98    1.71
S21 at 2.4 GHz, model (dB)           13.68  13.79    12.23   12.07   14.89
S21 at 2.4 GHz, transistors (dB)     14.72  14.88    13.22   13.08   15.97
IIP3, model (dBm)                    -7.24  -8.54    -7.50   -7.43   -6.93
IIP3, input device alone (dBm)       3.96   0.38     0.91    0.40    4.79
IIP3, buffer alone (dBm)             -6.40  -7.45    -6.27   -6.18   -6.30
IIP3, the two cascaded (dBm)         -6.78  -8.11    -7.03   -7.04   -6.62
S21 least, 3 to 5 GHz, model (dB)    16.83  17.25    15.54   15.24   17.92
NF greatest, 3 to 5 GHz, model (dB)  3.07   2.54     3.77    3.81    2.42
gm, input device (mS)                61.5   62.4     54.6    54.6    69.4
Cgs, input device (fF)               243    252      233     233     260
gds, input device (mS)               3.81   3.94     4.31    4.30    3.30
Gate resistance (ohm)                6.73   6.95     7.02    7.02    6.57
Channel noise over 4kT gm            0.71   0.66     0.71    0.71    0.70
Second-order gm (mA/V2)              235    251      194     194     275
Third-order gm (mA/V3)               226    188      110     110     304
Buffer voltage gain, open (dB)       -2.07  -1.90    -2.07   -2.20   -2.06
Buffer output resistance (ohm)       25.8   25.8     29.0    29.4    23.1
===================================  =====  =======  ======  ======  =======

The model lies between the schematic and the drawn cells in low-band gain. At tt the schematic gives 13.49 dB of S21 and 2.38 dB of NF at 2.4 GHz (``signoff sim signoff/tyrian_twopath.toml lowband --corner tt --schematic``), the model 13.68 and 2.34 dB, and the drawn cells 14.72 and 2.29 dB. The model holds no wiring, and its high band follows the schematic. Its NF agrees with the drawn cells within 0.07 dB at every corner, which is the row it is judged on. The curves come from ``make plots`` at ss_hot.

.. image:: plots/model.png

Linearity
---------

The ``iip3`` bench (``make iip3``, outside the sign-off) drives two equal tones at 2.40 and 2.42 GHz through the 50 ohm source in low-band mode, at six levels from -50 to -25 dBm a tone, on the schematic. Each level is a separate transient from the operating point with 5 ps steps. The fundamentals and the third-order products at 2.38 and 2.44 GHz are read at ``rfout`` by a DFT over one 50 ns beat period, which starts 15 ns after the tones. Each figure is the mean power of its two tones. IIP3 is the input level plus half the distance between fundamental and products, referred to the available power of the source. It is read at -40 dBm a tone, where the products still rise 3 dB per dB. The bench takes about 3 minutes of CPU time a corner, and the plot is drawn by ``doc/iip3_plot.py``.

=====================================  ==========  ==========
Figure                                 tt          ss_cold
=====================================  ==========  ==========
Gain at -50 dBm a tone (dB)            13.49       13.61
IIP3 at -40 dBm a tone (dBm)           -7.42       -8.84
IM3 slope, -50 to -35 dBm (dB/dB)      3.01        3.01
IIP3 read at -25 dBm a tone (dBm)      -8.08       -10.19
IIP3 of the model (dBm)                -7.24       -8.54
=====================================  ==========  ==========

The model reads 0.18 dB above the two-tone transient at tt and 0.30 dB above it at ss_cold, both on the schematic's blocks. Above -35 dBm a tone the transient's reading falls, because the follower's 3.3 mA into 50 ohm limits the negative swing of the output. The buffer sets most of the intercept: alone it gives -7.45 dBm at ss_cold and the input device alone +0.38 dBm (model). An earlier probe of the two-tone deck at ``buf_in`` put the intercept there about 4 dB below the model's, so part of the agreement at ``rfout`` may be compensation. The model holds no capacitance nonlinearity.

.. image:: plots/iip3.png

Currents
--------

From ``signoff sim signoff/tyrian_twopath.toml power --corner tt,ss_cold,ss_hot,ss_bcs,ff_cold --samples 0``, drawn cells. Each mode is an operating point. The buffer and bias currents are given together, because the extracted netlist renumbers its devices, and the bias includes the 100 uA reference.

============================  ======  =======  ======  ======  =======
Branch (mA)                   tt      ss_cold  ss_hot  ss_bcs  ff_cold
============================  ======  =======  ======  ======  =======
Low-band input device         5.47    4.96     5.01    5.02    5.96
High-band input device        5.54    5.02     5.09    5.10    6.02
Buffer and bias, low band     4.07    3.60     3.62    3.62    4.50
Power, greater mode (mW)      11.54   9.31     9.41    9.42    13.89
============================  ======  =======  ======  ======  =======

The power row is defined at 1.2 V and the typical corner, so the 13.89 mW at ff_cold (1.32 V) is outside its condition. Each copy leg carries a tenth of its input device's current, twice what it did before the mirror was matched, which added about 0.4 mW. The idle input device carries under 0.02 uA at every corner. The cascode source sits at 0.29 V and ``drain`` at 0.80 V at ss_cold in low-band mode.

Mirror tails
------------

From ``make mirror``: the power bench on the drawn cells with 64 fixed-seed mismatch samples at ss_cold and ff_cold, where the path currents are least and greatest, tabulated by ``doc/mirror_table.py``. The sign-off rows carry 16 samples at every corner.

=========  =======  =======  ==========  =============  =========  ==========  ==================  ==================
Path       Corner   Samples  Least (mA)  Greatest (mA)  Mean (mA)  Sigma (mA)  Sigma above 4.4 mA  Sigma below 6.6 mA
=========  =======  =======  ==========  =============  =========  ==========  ==================  ==================
Low band   ff_cold  64       5.604       6.280          5.954      0.140       11.14               4.63
Low band   ss_cold  64       4.619       5.238          4.952      0.125       4.43                13.22
High band  ff_cold  64       5.482       6.526          6.009      0.156       10.30               3.78
High band  ss_cold  64       4.542       5.438          5.006      0.139       4.36                11.47
=========  =======  =======  ==========  =============  =========  ==========  ==================  ==================

Every mean stands at least 3.78 sigma inside both limits of its row. The spread is mostly the path diode's own mismatch, since the kit's model draws a length error of 2 nm for every instance whatever its size, and a threshold error that falls with the root of its area. The path diode is therefore four repeated fingers at 1:10 of its input device. In runs of the power deck with 256 seeds at ss_cold, outside the sign-off, the per-finger extraction and the schematic gave the same spread within 4% (0.172 against 0.178 mA in the low band), and blocks of 64 of those seeds ranged from 0.156 to 0.195 mA on either netlist, so the wider extracted spread once seen in 64 samples was sampling error. The kit's mismatch has no gradient, so no simulation shows what the common-centroid placement buys.

Noise contributors
------------------

From ``make noise``, which runs both band benches at ss_hot on the drawn cells and tabulates one ``.noise`` point of each with ``doc/noise_table.py``. Each entry is a share of F - 1.

The extracted netlist numbers its devices, so each device is put into its group by its model and the nets it connects. Drain and source count as a pair, since the layout may swap them. A device that fits no group stops the table. Every device of the idle input path, its coils included, is counted in the idle path. The table is refused unless the shares add up to the F - 1 of the noise point within 1%, and that point agrees with the bench's own sweep within 1%.

=====================  =================  ================
Group                  2.4 GHz, low band  5 GHz, high band
=====================  =================  ================
Input device           0.306              0.291
Gate coil Lg           0.210              0.268
Band switch            0.145              0.115
De-Q rppd              0.099              0.052
Cascode                0.053              0.247
rhigh gate feed        0.042              0.072
Buffer follower        0.039              0.062
Ls and L_load          0.027              0.015
Buffer damping rppd    0.027              0.006
Buffer current source  0.019              0.033
Idle path              0.006              0.010
Other (12 groups)      0.010              0.008
Sum of the shares      0.982 (2.97 dB)    1.178 (3.38 dB)
F - 1 of the bench     0.982 (2.97 dB)    1.178 (3.38 dB)
=====================  =================  ================

The other groups are each under 0.005 in both bands: L_peak, the rhigh that holds ``rfin`` at 0 V, the switch gate rhigh, the MIMs, the cascode and buffer gate feeds, the bias block, the gate clamp and the ties that the extraction adds to floating metal. In the high band at 5 GHz the input device, its gate coil and the cascode take three quarters of F - 1. The cascode's share fell from 0.341 to 0.247 with the larger gate capacitor and the smaller coupling of ``casc`` to the sources. The idle path gives 0.010 at 5 GHz, mostly its gate coil, reached through the 20 fF across the open low-band switch.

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

From ``signoff run signoff/tyrian_twopath.toml``, drawn cells.

===================================  =====  =======  ======  ======  =======
Figure                               tt     ss_cold  ss_hot  ss_bcs  ff_cold
===================================  =====  =======  ======  ======  =======
Gain, enable window (dB)             14.68  14.58    13.17   13.08   15.96
Gain, rise window (dB)               18.50  18.81    16.97   17.50   19.81
Gain, fall window (dB)               14.72  14.82    13.24   13.08   15.96
Settling error, enable window (%)    0.03   0.49     0.02    0.03    0.04
Settling error, rise window (%)      0.05   0.69     0.01    0.06    0.06
Settling error, fall window (%)      0.02   0.78     0.05    0.04    0.04
Selected device, enable window (mA)  5.47   4.93     5.01    5.02    5.96
Selected device, rise window (mA)    5.54   4.99     5.09    5.11    6.03
Selected device, fall window (mA)    5.47   4.92     5.01    5.02    5.96
Idle device, greatest (nA)           30     12       17      26      35
Output step, BAND rise (mV)          118.9  82.8     63.5    60.1    187.5
Output step, BAND fall (mV)          59.3   49.0     40.3    31.8    111.3
Settling to 1 mV, BAND rise (ns)     62     97       73      42      52
Settling to 1 mV, BAND fall (ns)     62     90       69      39      53
Supply, 100 ns after EN falls (uA)   100.2  100.0    100.4   100.5   100.1
Supply, 1 us after EN falls (uA)     100.1  100.0    100.2   100.3   100.1
===================================  =====  =======  ======  ======  =======

The output step of a BAND rise grew from 95 to 119 mV at tt with the higher gain of the drawn cells, and settles in the same time.

Crossings
---------

From ``make crossings``, run once outside the sign-off, drawn cells. Each bench runs once, without mismatch. ff_wcs is ff at 1.32 V and -40 C with wcs passives, and ff_hot_low is ff at 1.08 V and 85 C with typical passives. The power row is defined at 1.2 V, so at ff_wcs the power bench runs at 1.2 V.

=====================================  ======  ==========
Figure                                 ff_wcs  ff_hot_low
=====================================  ======  ==========
S21 at 2.4 GHz (dB)                    16.06   13.73
NF at 2.4 GHz (dB)                     1.71    2.84
S11 worst, low band (dB)               -13.1   -11.8
S21 least, high band (dB)              15.54   13.26
NF greatest, high band (dB)            2.04    3.31
S11 worst, high band (dB)              -8.4    -8.7
K least, both bands, to 30 GHz         10.1    12.6
Ringing after 5 ns, both bands         1.0e-4  8.4e-5
Transient gain, least window (dB)      15.82   13.73
Greatest idle input device (uA)        0.02    0.61
Supply 1 us after EN falls (uA)        100.1   103.7
Power, greater mode (mW)               11.93   10.48
=====================================  ======  ==========

Every row holds at both crossings. At ff_wcs the power bench reads 11.93 mW at 1.2 V without mismatch, 0.07 mW inside the 12 mW that the row asks at tt, so ff passives at 1.2 V are where the power margin is least. At ff_hot_low the idle input device leaks 0.61 uA in the function bench, within its 1 uA bound but the closest figure to it, and the disabled supply carries 3.7 uA above the reference.

Stability
---------

The ``ringdown`` bench kicks both ports with a 10 ps, 20 mV pulse and compares the peak-to-peak swing at ``rfout`` and ``buf_in`` 5 ns later with the first nanosecond. It runs at steps of at most 10 ps, which read both ratios within 9% of a 2 ps cap at every corner (5% at tt). The ratio is at most 1.6e-4 (ss_hot) on the drawn cells in the sign-off, against a bound of 0.01.

Current density
---------------

Every DC path above 0.5 mA is held to the figures of the SG13G2 Process Specification, Rev. 1.2, section 2.15 (Maximum Current Densities, 11 years at 105 C) and section 2.8 (Rppd): 1 mA per um of Metal1, 2 mA per um of Metal2 to Metal5, 15 mA per um of TopMetal1, 0.3 mA per contact, 0.4 mA per Via1 to Via4 cut, 1.4 mA per TopVia1 cut and 1.2 mA per um of rppd. The ``density`` bench (``layout/density.py``) reads the GDS, finds the shapes of each path's net, and computes the largest current that can flow between the path's two terminals within those figures, as a maximum flow through the shapes. It does so three times, with every limit, with the metal alone and with the cuts alone, which gives the narrowest metal and the fewest cuts. The current of each path comes from an operating point of the macro in both modes at the corner, and the greater is taken. The row density_over counts the paths over at every corner.

From ``signoff run signoff/tyrian_twopath.toml`` at ff_cold, where the currents are highest. The follower path counts the whole supply current less the load coil's, so it includes the bias legs.

================  =========  ============  =============================================================  ===================  ============  ===========  ======
Path              Net        Current (mA)  Narrowest metal                                                Fewest cuts          Allowed (mA)  Utilisation  Result
================  =========  ============  =============================================================  ===================  ============  ===========  ======
load_rdeq         load       6.025         Metal3 4.380 um, 8.760 mA                                      26 Cont, 7.800 mA    7.800         0.773        ok
rdeq_cascode      drain      6.025         Metal3 7.410 um, 14.820 mA                                     26 Cont, 7.800 mA    7.800         0.773        ok
cascode_input_lb  casc       5.960         Metal4 4.800 um, 9.600 mA                                      48 Via2, 19.200 mA   9.600         0.621        ok
cascode_input_hb  casc       6.025         Metal4 4.800 um, 9.600 mA                                      48 Via2, 19.200 mA   9.600         0.628        ok
input_source_lb   src_lb     5.960         Metal4 14.570 um, 29.140 mA                                    160 Via1, 64.000 mA  29.140        0.205        ok
input_source_hb   src_hb     6.025         Metal4 14.570 um, 29.140 mA                                    180 Via1, 72.000 mA  29.140        0.207        ok
vdd_follower      vdd        4.499         Metal4 3.000 um, 6.000 mA                                      27 Via3, 10.800 mA   6.000         0.750        ok
follower_source   bs         4.499         Metal4 18.660 um, 37.320 mA                                    34 Via2, 13.600 mA   13.600        0.331        ok
source_vss        vss        4.499         Metal3 1.080 um + Metal4 0.980 um + Metal5 0.980 um, 6.080 mA  27 Via2, 10.800 mA   6.080         0.740        ok
rdeq_body         rdeq body  6.025         rppd 9.000 um, 10.800 mA                                                            10.800        0.558        ok
================  =========  ============  =============================================================  ===================  ============  ===========  ======

The de-Q rppd's one row of 26 contacts at each end is the tightest figure. A maximum flow shares the current out ideally between parallel branches, so where a path has unequal parallel branches a pass is not a proof. The bias legs carry 0.3 mA at most and have no path of their own.

Not measured
------------

- The two-tone IIP3 runs on the schematic only; on the per-finger extraction its first level alone took 170 s, and it was not tried on the drawn cells.
- No input compression point, blocker response or out-of-band rejection is measured.
- The noise contributors are taken at ss_hot only.
- The model holds no wiring of the drawn core and no capacitance nonlinearity, and its IIP3 is checked against the transient at tt and ss_cold only.
- The leakage of the turn-off switches while EN is high comes from one operating point of the schematic.
- ESD at the pins belongs to the chip's pads and is not part of the macro.
