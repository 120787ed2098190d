tyrian-twopath datasheet
========================

tyrian-twopath is a dual-band receive LNA in IHP SG13G2. The 2.4 GHz path and the 3 to 5 GHz path share one RF pin, one cascode and one source-follower output into 50 ohm. BAND picks the path and tunes the shared load, which resonates below 2.44 GHz in the low band, BYP selects a bypass of about 6 dB of loss in place of the LNA, and EN turns the whole macro on or off. A 100 uA reference current into ``iref`` sets every bias.

Every figure below names the run that made it and its source: the drawn cells (the drawn ``lna_core``, extracted by ``signoff`` and with the fingers of each RF cell merged back into the cell as drawn by ``make netlist``, simulated with the six lumped coils), the schematic (the same blocks and coils, without wiring), or the model (the noisy two-port of ``model/``, built from block simulations of the schematic).

Every section gives runs with the bypass pad, its output switch and the mode decode, on the drawn cells unless it names the schematic or the model. The output switch cost about 0.4 dB of S21 in the LNA modes when the bypass was drawn (14.35 against 14.72 dB at tt in the low band, before the band-tuned load).

Pins
----

=========  =========  ==================================================  =======================================================================================================================================================================
Pin        Direction  Level                                               Limits and notes
=========  =========  ==================================================  =======================================================================================================================================================================
``rfin``   input      0 V DC, 50 ohm source                               held at 0 V by a 26 kohm rhigh, so it must see no DC bias
``rfout``  output     DC-blocked by 9.8 pF in the LNA modes, into 50 ohm  27.3 ohm source resistance at tt, 2.4 GHz, with the output switch (model). In bypass about 100 ohm to vss through the pad, so the load must be AC-coupled or sit at 0 V
``band``   input      0 V selects 2.4 GHz, vdd selects 3 to 5 GHz         CMOS levels, drives one inverter and the decode
``en``     input      vdd enables, 0 V turns every bias and switch off    CMOS levels, drives one inverter and the decode; EN low overrides BYP
``byp``    input      vdd selects the bypass while EN is high             CMOS levels, drives one inverter and the decode
``iref``   input      100 uA sunk into the reference diode                the pin sits at 0.49 V at tt (an operating point of the schematic), and is pulled down in bypass and off
``vdd``    supply     1.08 to 1.32 V                                      at most 11.80 mW at 1.2 V and tt in the greater mode over 16 mismatch samples, 100 uA in bypass and off (drawn cells)
``vss``    ground     0 V                                                 one net for the substrate ties and every return, ported beside the buffer
=========  =========  ==================================================  =======================================================================================================================================================================

Operating conditions
--------------------

==========================  =====================================
Supply                      1.08 to 1.32 V, 1.2 V typical
Temperature                 -40 to 85 C
Source and load             50 ohm
Reference current           100 uA into ``iref``
Control levels              0 V and vdd on ``band``, ``en`` and ``byp``
==========================  =====================================

The five corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 85 C, wcs passives), ss_bcs (1.08 V, 85 C, bcs passives) and ff_cold (1.32 V, -40 C, bcs passives).

Modes and large signals
-----------------------

``byp`` selects a bypass of about 6 dB of loss: a resistive T pad of two 40 um sg13_lv switches and an 87 ohm rppd between ``rfin`` and ``rfout``, with the LNA's bias off and an output switch of 240 um opening the buffer from ``rfout``. ``doc/bypass.rst`` gives the plan, its review and its budgets, and the README gives the truth table of EN, BAND and BYP.

The table gives each mode at tt and at its worst corner. Its sources are the drawn cells for every figure except the high band's two-tone IIP3, which is the schematic, and the model's IIP3. The runs are ``signoff run signoff/tyrian_twopath.toml`` (lowband, highband, bypass, twotone_lb, iip3_bypass, modes, function, power, model) with the low band's cascode gate stack, ``make largesignal`` (the P1dB benches at every corner) and ``make iip3`` (the high band's two tones on the schematic at tt and ss_cold only). ``doc/mode_table.py`` printed it from those runs' folders. The off mode is EN low with BYP high. A passive pad's NF equals its loss at 290 K, and the bypass NF was not simulated.

.. Printed by doc/mode_table.py from the folders of those three runs.

At tt:

===========================================  =============  ==============  ======  ======
Figure                                       LNA, low band  LNA, high band  Bypass  Off
===========================================  =============  ==============  ======  ======
Gain, S21 (dB)                               13.47          13.69           -5.27   -67.6
Off isolation, greatest S21 1 to 8 GHz (dB)                                         -47.0
NF (dB)                                      2.51           2.72
S11, worst in band (dB)                      -11.5          -7.8            -11.5   -0.13
S22, worst in band (dB)                      -10.3          -10.1           -13.9   -0.02
IIP3 (dBm), model                            -8.75
IIP3 (dBm), two tones                        -8.35          -12.19          23.5
Input P1dB (dBm)                             -18.32         -24.74          >= 4.0
Supply current (mA)                          9.14 to 9.77   9.30 to 9.83    0.1000  0.1000
===========================================  =============  ==============  ======  ======

Worst of the corners that were run, with its corner:

===========================================  =======================  ========================  ===============  ===============
Figure                                       LNA, low band            LNA, high band            Bypass           Off
===========================================  =======================  ========================  ===============  ===============
Gain, S21 (dB)                               11.36 (ss_hot)           12.07 (ss_hot)            -6.47 (ss_bcs)   -66.9 (ss_cold)
Off isolation, greatest S21 1 to 8 GHz (dB)                                                                      -46.3 (ss_cold)
NF (dB)                                      3.35 (ss_hot)            3.48 (ss_bcs)
S11, worst in band (dB)                      -10.3 (ss_bcs)           -7.1 (ss_bcs)             -10.7 (ss_hot)   -0.11 (ss_cold)
S22, worst in band (dB)                      -9.0 (ff_cold)           -8.5 (ff_cold)            -13.2 (ss_hot)   -0.02 (ss_cold)
IIP3 (dBm), model                            -9.50 (ss_cold)
IIP3 (dBm), two tones                        -9.28 (ss_cold)          -12.83 (ss_cold)          18.4 (ss_bcs)
Input P1dB (dBm)                             -19.41 (ss_cold)         -25.76 (ss_cold)          >= 4.0 (tt)
Supply current (mA)                          9.85 to 10.58 (ff_cold)  10.16 to 10.78 (ff_cold)  0.1000 (ss_hot)  0.1000 (ss_hot)
===========================================  =======================  ========================  ===============  ===============

Benches:

===========================================  ============================================================================================================
Figure                                       Bench
===========================================  ============================================================================================================
Gain, S21 (dB)                               lowband at 2.4 GHz, highband least in 3 to 5 GHz, bypass at 2.44 GHz, bypass off sweep at 2.44 GHz
Off isolation, greatest S21 1 to 8 GHz (dB)  bypass off sweep
NF (dB)                                      lowband at 2.4 GHz, highband greatest in 3 to 5 GHz
S11, worst in band (dB)                      lowband 2.3 to 2.5 GHz, highband 3 to 5 GHz, bypass 2.3 to 5 GHz, off at 2.44 GHz
S22, worst in band (dB)                      the same sweeps
IIP3 (dBm), model                            model, low band
IIP3 (dBm), two tones                        twotone_lb and iip3_bypass on the drawn cells; iip3_hb of make iip3 on the schematic
Input P1dB (dBm)                             p1db_lb at 2.44 GHz, p1db_hb the least of 3.3, 4.0 and 5.0 GHz, p1db_bypass at 2.44 GHz, of make largesignal
Supply current (mA)                          power, 16 mismatch samples; modes in bypass; function 1 us after EN falls
===========================================  ============================================================================================================


The LNA modes' S22 has no row. Over each band it reaches -10.3 dB (low band) and -10.1 dB (high band) at tt, and -9.0 and -8.5 dB at ff_cold (the selectivity table below), where the follower and the output switch give 24 to 31 ohm of source resistance against the 50 ohm load (the model's buffer, over the five corners). The high-band IIP3 is 4.5 dB below the low band's (-12.19 against -7.73 dBm at tt on the schematic, ``make iip3``), with 3.8 dB more gain in front of the same buffer at 4 GHz (17.15 against 13.38 dB in the same two-tone runs), and its cascode gate stays at vdd. Neither has a row yet. Both belong to the output stage that sources and sinks (``doc/output_stage.rst``).

The curves below are the wide sweeps of the band benches and the bypass bench at ss_hot on the drawn cells, from ``make plots``. The off trace is the bypass bench's sweep with EN low.

.. image:: plots/modes.png

Large signals by corner, on the drawn cells, from ``make largesignal``. It runs the benches ``p1db_lb``, ``p1db_hb``, ``p1db_bypass``, ``blocker_lb`` and ``blocker_hb`` of ``signoff/tyrian_twopath.toml``, and the blocker curves ``blocker_curve_lb`` and ``blocker_curve_hb`` of ``bench/largesignal.toml``, at every corner. ``doc/largesignal_plot.py`` read the figures and drew the curves from their waveforms. No row holds these figures yet, and their rows come with the output stage. Against the aims of those rows (at least -18 dBm of input P1dB, at most 0.5 dB of blocker loss) the high band's P1dB and blocker loss miss at every corner, the low band's P1dB meets -18 dBm only at ss_hot, and the low band's blocker loss meets its aim at every corner. The high-band P1dB is the least of 3.3, 4.0 and 5.0 GHz, which is 4.0 GHz at every corner; 5.0 GHz, with 5 dB less gain, compresses 4.8 to 5.2 dB higher. The low-band loss is the greater of a blocker near 3.5 GHz and one near 5.5 GHz, which is the one near 3.5 GHz at every corner. The blockers stand off the named frequencies (3.4857 GHz, 10/7 of a 2.44 GHz wanted tone, and 5.49 GHz, 9/4 of it; 2.45 GHz against 3.5 GHz), so that both tones repeat within 2.9 ns. The bypass P1dB is a lower bound: no level up to +4 dBm compressed the pad by 1 dB.

==================================================  ======  =======  ======  ======  =======
Figure                                              tt      ss_cold  ss_hot  ss_bcs  ff_cold
==================================================  ======  =======  ======  ======  =======
Input P1dB, low band at 2.44 GHz (dBm)              -18.32  -19.41   -17.71  -18.45  -19.29
Input P1dB, high band, least of three tones (dBm)   -24.74  -25.76   -24.12  -24.50  -25.46
Input P1dB, high band at 3.3 GHz (dBm)              -24.22  -25.37   -23.73  -23.66  -24.80
Input P1dB, high band at 5.0 GHz (dBm)              -19.69  -20.92   -19.23  -19.39  -20.21
Input P1dB, bypass at 2.44 GHz (dBm)                >= 4    >= 4     >= 4    >= 4    >= 4
Gain lost to a -20 dBm blocker, low band (dB)       0.313   0.429    0.313   0.363   0.336
Of it, the blocker near 5.5 GHz (dB)                0.043   0.055    0.041   0.048   0.045
Gain lost to a -20 dBm blocker, high band (dB)      2.75    3.57     2.42    1.85    3.30
==================================================  ======  =======  ======  ======  =======

Each level is its own run from the operating point, read over two windows of about 1.2 ns (or one common period of the two tones) after 5 ns, which agree within 0.02 dB at every level up to the one past the 1 dB point. The 1 dB point is taken on a straight line in input power between the two levels that bracket it, exact for a third-order term. Levels of -40, -23, -19 and -14 dBm (low band) and -40, -27, -23, -19 and -14 dBm (high band) bracket it today and in an output stage with 5 dB more headroom.

.. image:: plots/p1db.png

.. image:: plots/blocker.png

The blocker curves stop at -20 dBm. At -15 dBm in the high band the wanted tone's gain still moved by 0.08 dB between two windows of 5.7 ns at tt. Above +4 dBm the bypass gain drifts between the windows too, since the open switches rectify on the negative peaks.

The bypass IIP3 is read from tones of -5 dBm at 2.44 and 2.48 GHz, with the products fitted from -10 to -5 dBm. Mode changes, from ``modes`` in the same ``signoff run``: 1 us after each edge (BYP rising and falling in each band, EN falling and rising in bypass), the gain stands at most 0.114 dB from its value 400 ns later, at ff_cold. The row allows 0.5 dB.

Survival at ff_cold, 0 dBm for 50 ns, from ``survival`` in the same ``signoff run``. In bypass the largest voltage between two terminals of any sg13_lv device is 1.568 V, on the input pad switch's gate against its bulk. In the LNA modes the follower's gate reaches 2.280 V (low band) and 2.528 V (high band) against its bulk, over the kit's 1.65 V. The load-tuning switch reaches 1.44 V in both LNA modes. The two LNA rows stand open in ``signoff/pending``, and ``doc/failures.rst`` records the clamps that were tried.

Band selectivity
----------------

In the low band a 1.0 pF MIM with a 30 ohm rppd is switched across the load coil, so the load resonates near 2.1 GHz and falls off over 3.3 to 5 GHz. In the high band the switch is open, and the load is the de-Q rppd in series with the 4.0 nH coil. ``doc/tuned_load.rst`` gives the design, its review and its trades. The curves are the 1 to 8 GHz sweeps (``full.s2p``) of the band benches on the drawn cells at tt and at ss_hot, from ``make plots``; the shaded spans are the two bands.

.. image:: plots/selectivity.png

Selectivity by corner, on the drawn cells, from ``signoff run signoff/tyrian_twopath.toml`` with the low band's cascode gate stack:

.. Printed by doc/selectivity_table.py from the figures that the band benches of that run print.

============================================================  =====  =======  ======  ======  =======
Figure                                                        tt     ss_cold  ss_hot  ss_bcs  ff_cold
============================================================  =====  =======  ======  ======  =======
S21 at 2.4 GHz, low band (dB)                                 13.47  13.20    11.36   12.12   15.40
S21 at 2.44 GHz less the greatest over 3.3 to 5 GHz (dB)      4.89   4.60     4.41    4.51    5.32
S22 worst, 2.3 to 2.5 GHz, low band (dB)                      -10.3  -10.6    -12.1   -11.7   -9.0
S21 least, 3 to 5 GHz, high band (dB)                         13.69  13.88    12.07   12.28   14.98
S21 ripple, 3 to 5 GHz, high band (dB)                        5.65   5.79     5.61    5.80    5.77
S21 least in band less the greatest over 2.4 to 2.5 GHz (dB)  -1.84  -2.11    -2.04   -1.15   -1.76
S22 worst, 3 to 5 GHz, high band (dB)                         -10.1  -10.4    -10.8   -10.6   -8.5
============================================================  =====  =======  ======  ======  =======

The low band rejects 3.3 to 5 GHz by 4.4 to 5.3 dB against the 6 dB row, and the high band gives 2.4 to 2.5 GHz 1.2 to 2.1 dB more gain than its own worst point in band, against a row of 0 dB and an aim of 6 dB. All three rows stand open in ``signoff/pending``. The low band trades its rejection against IIP3, which the follower limits, and the high band trades its flatness against NF at 5 GHz and S11 at 3 GHz. ``doc/failures.rst`` records three attempts for each.

Drawn core
----------

The core measures 299.5 um by 176 um (52,717 um2). ``signoff run signoff/lna_core.toml`` finds it clean in DRC and LVS, extracts its capacitance and holds the drawn cells with their coils to at least 10 dB of low-band S21 at five corners (11.36 dB at ss_hot, in the run of that command with the low band's cascode gate stack drawn). Our own measurement in the macro's sign-off gives 5.44 um as the farthest distance from an N+ area to a substrate tie (LU.b allows 20 um) and no space below the wide-line rules. The README describes the floorplan and the ports. The picture is drawn by ``make layout-plot``.

.. image:: plots/layout.png

The sign-off simulates the drawn cells rather than signoff's own netlist, which writes every finger of an RF cell as a device of its own. The kit's RF model adds a fixed gate resistance to every instance and lengthens a device of fewer than three fingers, so the fingers alone read about 326 fF and 2.1 ohm for an input device at tt, against 242 fF and 4.8 ohm for its cells as drawn. ``layout/merge_fingers.py`` merges the fingers of each row back into the schematic's cells on the same nets, with their diffusion areas and perimeters summed per net and every wiring capacitor kept.

Wiring of the RF nodes in the drawn cells, against the wire load that the schematic carried before the core was drawn. From ``python3 doc/wiring_table.py build/drawn/lna_core.spice`` on the netlist of the drawn band-tuned load, which the sign-off run above simulated. Coupling to the other nets is counted in the drawn total.

================  ==================================  =======================  ==========  ====================  ========================
Node              Between                             Schematic estimate (fF)  Drawn (fF)  Of which to vss (fF)  Largest coupling (fF)
================  ==================================  =======================  ==========  ====================  ========================
``rfin``          RF input                            40                       69.8        8.0                   26.5 to ``sw_hb``
``sw_lb``         low-band switch to Lg               25                       43.8        16.3                  20.2 to ``rfin``
``sw_hb``         high-band switch to Lg              25                       42.6        11.0                  26.5 to ``rfin``
``xlb_g``         low-band gate                       20                       89.5        57.7                  13.5 to ``src_lb``
``xhb_g``         high-band gate                      20                       87.1        58.1                  12.3 to ``src_hb``
``src_lb``        low-band source                     15                       102.4       40.3                  44.8 to ``casc``
``src_hb``        high-band source                    15                       103.2       24.9                  49.9 to ``casc``
``casc``          shared cascode node                 30                       214.1       52.6                  49.9 to ``src_hb``
``xcas_cg``       cascode gate                        none                     50.0        30.6                  10.6 to ``drain``
``drain``         cascode drain                       30                       75.8        16.1                  42.4 to ``casc``
``buf_in``        L_peak to damping rppd              20                       8.0         4.3                   3.0 to ``xbuf_in_d``
``xbuf_in_d``     damping rppd to C_c                 15                       14.7        6.7                   3.4 to ``xbuf_bg``
``xbuf_bg``       follower gate                       none                     36.2        22.3                  5.0 to ``vdd``
``xbuf_bs``       follower source                     25                       133.3       43.0                  65.9 to ``vdd``
``xbuf_out_lna``  output capacitors to output switch  none                     114.0       67.1                  31.7 to ``rfout``
``rfout``         RF output                           25                       44.3        1.7                   31.7 to ``xbuf_out_lna``
``xbyp_mid``      bypass pad's common node            none                     49.2        25.1                  5.5 to ``rfin``
================  ==================================  =======================  ==========  ====================  ========================

The gates' 58 fF to vss are their Metal3 trunks and the Metal5 runs to the DC-block capacitors. The follower source's coupling to vdd lies across its own drain and source straps. The bottom plates of the two output MIMs now sit on ``xbuf_out_lna``, behind the output switch, so ``rfout`` carries 44.3 fF where it carried 73.8 fF before the bypass. The input pad switch adds 5.1 fF to ``rfin``.

Performance by corner
---------------------

From ``signoff run signoff/tyrian_twopath.toml`` with the low band's cascode gate stack drawn. Its survival bench passed the bench's 20-minute limit while other runs shared the machine, so the survival rows come from ``signoff sim signoff/tyrian_twopath.toml survival --corner ff_cold`` of the same netlist. With them 39 of the 44 rows are met, the two LNA survival rows and the three selectivity rows stand open in ``signoff/pending``, and five of the six planted faults are caught. The swapped gate coils no longer fail s11_lb and are listed there too. In the high band S21 is least and NF greatest at 5 GHz, and S11 is worst at 3 GHz, at every corner. The drawn-cell targets and the current-density row are project rows, held like the specification's.

.. Printed by doc/performance_table.py from the values of signoff run signoff/tyrian_twopath.toml.

=======================================================  ==========  ==================  ============  ============  ============  ============  ============
Figure                                                   Limit       Source              tt            ss_cold       ss_hot        ss_bcs        ff_cold
=======================================================  ==========  ==================  ============  ============  ============  ============  ============
S21 at 2.4 GHz, low band (dB)                            >= 10       drawn cells         13.47         13.20         11.36         12.12         15.40
NF at 2.4 GHz, low band (dB)                             <= 3.5      drawn cells         2.51          2.11          3.35          3.22          1.82
S11 worst, 2.3 to 2.5 GHz (dB)                           <= -7       drawn cells         -11.5         -12.4         -11.8         -10.3         -11.2
S21 least, 3 to 5 GHz, high band (dB)                    >= 8        drawn cells         13.69         13.88         12.07         12.28         14.98
NF greatest, 3 to 5 GHz (dB)                             <= 4.5      drawn cells         2.72          2.22          3.42          3.48          2.09
S11 worst, 3 to 5 GHz (dB)                               <= -7       drawn cells         -7.8          -7.9          -7.5          -7.1          -8.2
S21 least, high band, drawn-cell target (dB)             >= 12       drawn cells         13.69         13.88         12.07         12.28         14.98
NF greatest, high band, drawn-cell target (dB)           <= 3.5      drawn cells         2.72          2.22          3.42          3.48          2.09
S21 ripple, 3 to 5 GHz, high band (dB)                   <= 2        drawn cells         5.65          5.79          5.61          5.80          5.77
S21 at 2.44 GHz over 3.3 to 5 GHz, low band (dB)         >= 6        drawn cells         4.89          4.60          4.41          4.51          5.32
S21 over 3 to 5 GHz less 2.4 to 2.5 GHz, high band (dB)  >= 0        drawn cells         -1.84         -2.11         -2.04         -1.15         -1.76
K least to 30 GHz, low band                              >= 1        drawn cells         83.7          81.1          103.8         101.1         69.0
K least to 30 GHz, high band                             >= 1        drawn cells         13.9          16.0          17.8          15.4          11.4
\|delta\| greatest to 10 GHz, low band                   <= 1        drawn cells         0.88          0.88          0.86          0.88          0.90
\|delta\| greatest to 10 GHz, high band                  <= 1        drawn cells         0.88          0.87          0.86          0.88          0.90
Ringing after 5 ns, low band                             <= 0.01     drawn cells         1.4e-04       2.4e-04       3.1e-04       1.1e-04       5.8e-05
Ringing after 5 ns, high band                            <= 0.01     drawn cells         5.8e-05       9.5e-05       1.3e-04       4.1e-05       2.4e-05
Transient gain, least window (dB)                        >= 8        drawn cells         13.22         12.72         11.10         11.91         15.15
Input device current, low band (mA)                      4.4 to 6.6  drawn cells         5.11 to 5.66  4.64 to 5.19  4.75 to 5.21  4.76 to 5.22  5.40 to 6.03
Input device current, high band (mA)                     4.4 to 6.6  drawn cells         5.25 to 5.82  4.74 to 5.30  4.85 to 5.33  4.86 to 5.34  5.70 to 6.36
DC paths over the kit's current density                  <= 0        drawn cells         0             0             0             0             0
IIP3 at 2.4 GHz (dBm)                                    >= -10      model               -8.75         -9.50         -8.44         -9.19         -9.17
IIP3 at 2.4 GHz, two tones (dBm)                         >= -10      drawn cells         -8.35         -9.28         -7.85         -8.59         -9.07
Model NF less transistor NF (dB)                         <= 0.5      model, drawn cells  0.028         0.019         0.030         0.037         0.018
Bypass S21 least, 2.3 to 5 GHz (dB)                      >= -9       drawn cells         -5.64         -5.86         -6.51         -6.86         -5.22
Bypass S21 greatest, 2.3 to 5 GHz (dB)                   <= -3       drawn cells         -5.26         -5.46         -6.09         -6.46         -4.88
Bypass S11 worst, 2.3 to 5 GHz (dB)                      <= -10      drawn cells         -11.5         -11.1         -10.7         -11.1         -11.8
Bypass S22 worst, 2.3 to 5 GHz (dB)                      <= -10      drawn cells         -13.9         -13.6         -13.2         -13.7         -13.9
Bypass K least to 10 GHz                                 >= 1        drawn cells         1.79          1.84          2.05          2.23          1.67
Bypass \|delta\| greatest to 10 GHz                      <= 1        drawn cells         0.33          0.31          0.28          0.26          0.36
Bypass IIP3 at 2.44 GHz (dBm)                            >= 10       drawn cells         23.5          19.8          18.6          18.4          27.9
Bypass input P1dB at 2.44 GHz (dBm)                      >= 0        drawn cells         4.0           4.0           4.0           4.0           4.0
Bypass supply current (uA)                               <= 200      drawn cells         100.0         100.0         100.0         100.0         100.0
Gain 1 us after a mode change, from final (dB)           <= 0.5      drawn cells         0.028         0.040         0.013         0.004         0.117
Survival, bypass, 0 dBm (V)                              <= 1.65     drawn cells         not run       not run       not run       not run       1.568
Survival, low band, 0 dBm (V)                            <= 1.65     drawn cells         not run       not run       not run       not run       2.238
Survival, high band, 0 dBm (V)                           <= 1.65     drawn cells         not run       not run       not run       not run       2.534
Model bypass S21 less transistors' (dB)                  <= 0.5      model, drawn cells  0.188         0.192         0.200         0.196         0.182
=======================================================  ==========  ==================  ============  ============  ============  ============  ============

Power at 1.2 V and tt, greater mode, 16 mismatch samples, drawn cells: 11.22 to 11.80 mW against at most 12 mW. The input device currents are the least and greatest of 16 mismatch samples at each corner.

The curves below come from ``make plots``, which runs both band benches at ss_hot on the drawn cells (solid) and on the schematic (dashed), both with the bypass and the output switch. We draw them at ss_hot, where high-band S21 is least and low-band NF is within 0.01 dB of its worst. The dotted lines are the limits.

.. image:: plots/lowband.png

.. image:: plots/highband.png

The high band is tuned on the drawn cells, not on the schematic. At 5 GHz and ss_hot the drawn cells give 12.07 dB of S21 and 3.42 dB of NF, and the schematic 14.75 and 3.84 dB. The schematic's high-band S11 reaches -5.92 dB at 5 GHz, outside the specification's -7 dB, which no row judges, since every row simulates the drawn cells. The schematic's high band is flatter than the drawn cells' (1.54 against 5.57 dB of ripple over 3 to 5 GHz at ss_hot, with its least S21 at 3 GHz rather than 5 GHz): the extracted wiring, which the schematic lacks, is the difference between the two, and the ripple row is held on the drawn cells alone. In the low band the drawn cells have 0.16 dB more S21 and 0.07 dB less NF than the schematic at 2.4 GHz (12.63 and 3.02 dB against 12.47 and 3.09 dB). These schematic figures come from the ``make plots`` run at ss_hot with the band-tuned load; ``make plots`` ends in an error because the schematic misses s11_hb, nf_hb_drawn and rejection_lb there, after it has drawn the curves.

.. image:: plots/stability.png

The stability curves come from the same runs. K is least at ff_cold, as the table gives.

Model
-----

The model (``python3 -m model``, the ``model`` bench of the sign-off) is one noisy two-port per band, the cascade of four stages in scikit-rf: the input network (the idle band switch, the band switch, the gate coil and C_blk), the input stage (gate feed, gate clamp, Cex, the input device and the source coil), the cascode stage (the idle input device on the shared node, the cascode with its gate network, the de-Q rppd with L_load, and L_peak) and the buffer (damping rppd, C_c, gate rhigh, follower, current source and C_out). Each element is a small-signal equation whose values come from block simulations of the schematic at the same corner:

- one operating point of the schematic macro in each mode sets the bias of every block;
- ``.ac`` of each piece of a block, cut from the block's own netlist, gives the switches' on-resistance and junctions, the MIMs, the resistors and the coils (Q = 10);
- ``.ac`` of the input device, the cascode and the follower at their bias, driving gate, drain and source in turn, is fitted by a lumped MOS (gate resistance, Cgs, Cgd, Cgb, gm, gmb, gds, Cdb, Csb), which must come within 2% of the largest measured admittance (0.44% for the input device at tt);
- ``.noise`` of each device's short-circuit drain current gives its channel noise, less the noise of its gate resistance;
- a DC sweep of each nonlinear device (input device, cascode, band switch, tuning switch, follower, current source and output switch) over plus and minus 40 mV at gate, drain and source gives its current's Taylor coefficients to the third order. The switches' gates float behind their rhigh feeds, so the sum holds each at the mean of its drain and source.

S21, S11 and NF follow from the cascade; NF is the IEEE figure with the source at 290 K. IIP3 comes from a Volterra analysis of the whole small-signal network with two tones at 2.40 and 2.42 GHz, in which the second-order currents of the seven devices at the difference, the sum and twice each tone return through the network and mix again. The bench also runs ``.ac`` and ``.noise`` of the whole macro at 2.4 GHz on the drawn cells, and prints the difference in NF as ``nf_error_db``. The intercept is then referred to the input through the drawn cells' gain from the source to ``buf_in`` in place of the model's, which the drawn cells exceed by about 0.3 dB (``iip3_referred_lb_dbm``; the model's own figure is ``iip3_blocks_lb_dbm``). The drawn cells' two tones still read up to 0.50 dB below that figure, a difference between the drawn layout and the schematic that the blocks do not hold, so ``iip3_lb_dbm`` is the referred figure less a wiring allowance of 0.6 dB. ``doc/failures.rst`` gives the three attempts to explain that difference. It takes about 15 s a corner.

From the same ``signoff run``. The transistor figures are those of the drawn cells.

.. Printed by doc/performance_table.py from the values of signoff run signoff/tyrian_twopath.toml.

.. _model-figures:

===============================================  =====  =======  ======  ======  =======
Model figure                                     tt     ss_cold  ss_hot  ss_bcs  ff_cold
===============================================  =====  =======  ======  ======  =======
NF at 2.4 GHz, model (dB)                        2.48   2.09     3.32    3.19    1.81
NF at 2.4 GHz, transistors (dB)                  2.51   2.11     3.35    3.22    1.82
S21 at 2.4 GHz, model (dB)                       13.72  13.39    11.55   12.26   15.61
S21 at 2.4 GHz, transistors (dB)                 13.47  13.20    11.36   12.12   15.40
IIP3, model (dBm)                                -8.75  -9.50    -8.44   -9.19   -9.17
IIP3, before the wiring allowance (dBm)          -8.15  -8.90    -7.84   -8.59   -8.57
IIP3, schematic blocks alone (dBm)               -7.95  -8.66    -7.59   -8.23   -8.30
IIP3, input device alone (dBm)                   3.75   1.43     0.45    -0.09   5.21
IIP3, cascode alone (dBm)                        0.04   0.24     0.65    0.36    0.05
IIP3, front end alone (dBm)                      0.68   -0.34    -1.14   -1.68   1.60
IIP3, buffer alone (dBm)                         -6.91  -7.52    -6.02   -6.78   -7.54
IIP3, the two cascaded (dBm)                     -7.61  -8.28    -7.24   -7.95   -8.04
S21 least, 3 to 5 GHz, model (dB)                15.74  16.03    14.34   13.86   16.88
NF greatest, 3 to 5 GHz, model (dB)              3.09   2.56     3.80    3.84    2.44
gm, input device (mS)                            61.1   62.1     54.3    54.4    67.8
Cgs, input device (fF)                           245    252      234     234     262
gds, input device (mS)                           4.30   4.03     4.80    4.78    3.86
Gate resistance (ohm)                            6.78   6.96     7.06    7.06    6.63
Channel noise over 4kT gm                        0.70   0.66     0.72    0.72    0.68
Second-order gm (mA/V2)                          232    250      190     190     270
Third-order gm (mA/V3)                           198    182      85      85      275
Buffer voltage gain, open (dB)                   -2.24  -2.06    -2.26   -2.42   -2.22
Buffer output resistance (ohm)                   27.3   27.6     31.2    31.3    24.3
Bypass S21 at 2.44 GHz, model (dB)               -5.20  -5.40    -6.02   -6.39   -4.81
Bypass S21 at 2.44 GHz, transistors (dB)         -5.27  -5.47    -6.10   -6.47   -4.89
Bypass S21 at 4 GHz, model (dB)                  -5.27  -5.47    -6.11   -6.47   -4.87
Bypass S21 at 4 GHz, transistors (dB)            -5.46  -5.67    -6.31   -6.67   -5.06
Bypass IIP3, switch channels alone, model (dBm)  32.8   34.7     23.9    23.1    39.9
Bypass shunt rppd (ohm)                          86.6   93.7     91.9    79.8    81.9
Tuned branch, low band, series C (fF)            1025   1126     1125    922     924
Tuned branch, low band, series R (ohm)           52.0   57.7     61.5    56.9    46.4
Tuned branch open, high band (fF)                16.5   16.5     17.0    17.3    16.1
S21 at 2.44 GHz, low band, model (dB)            13.61  13.28    11.44   12.20   15.51
S21 at 2.44 GHz, low band, drawn cells (dB)      13.31  13.05    11.22   12.01   15.23
S21 at 3.5 GHz, low band, model (dB)             8.21   8.23     6.63    7.39    9.67
S21 at 3.5 GHz, low band, drawn cells (dB)       7.23   7.31     5.67    6.30    8.66
S21 at 5 GHz, low band, model (dB)               1.18   1.43     -0.14   0.23    2.35
S21 at 5 GHz, low band, drawn cells (dB)         -0.58  -0.43    -2.21   -1.76   0.82
S21 at 2.44 GHz, high band, model (dB)           14.12  14.56    12.80   12.02   15.21
S21 at 2.44 GHz, high band, drawn cells (dB)     15.23  15.71    13.83   13.11   16.43
S21 at 3.5 GHz, high band, model (dB)            16.75  16.98    15.32   15.14   17.91
S21 at 3.5 GHz, high band, drawn cells (dB)      19.28  19.59    17.62   17.89   20.68
S21 at 5 GHz, high band, model (dB)              16.43  16.84    15.04   15.62   17.57
S21 at 5 GHz, high band, drawn cells (dB)        13.69  13.88    12.07   12.28   14.98
===============================================  =====  =======  ======  ======  =======


The model reads above the drawn cells in low-band gain: at tt it gives 13.72 dB of S21 and 2.48 dB of NF at 2.4 GHz, and the drawn cells 13.47 and 2.51 dB (both from the ``signoff run`` above, with the low band's cascode gate stack). The model holds no wiring, and its high band follows the schematic: at tt the model gives 16.75 dB at 3.5 GHz and 16.43 dB at 5 GHz, and the drawn cells 19.28 and 13.69 dB. The model is therefore not a guide to the drawn cells' flatness in the high band, and the rows ripple_hb and rejection_hb are held on the drawn cells. Its NF agrees with the drawn cells within 0.037 dB at every corner, which is the row it is judged on. Its bypass, the pad's switches and shunt from block simulations, comes within 0.200 dB of the drawn cells' S21 at 2.44 and 4 GHz at every corner (row model_bypass), and gives +23.9 dBm of IIP3 at ss_hot from the switches' channels alone, against +18.6 dBm on the drawn cells, whose switches' junctions and gates the Volterra sum leaves out. The two part further at the cold corners (+34.7 against +19.8 dBm at ss_cold), and no row holds the model's bypass IIP3. The curves come from ``make plots`` at ss_hot.

.. image:: plots/model.png

Linearity
---------

The low band's IIP3 is held on the drawn cells at every corner by the row ``iip3_lb_drawn``. Its bench, ``twotone_lb``, drives two equal tones at 2.40 and 2.42 GHz through the 50 ohm source into the drawn cells with their coils, at -40 and -30 dBm a tone. Each level is a separate transient from the operating point with 5 ps steps. The fundamentals and the third-order products at 2.38 and 2.44 GHz are read at ``rfout`` by a DFT over one 50 ns beat period, which starts 15 ns after the tones, and each figure is the mean power of its two tones. IIP3 is the input level plus half the distance between fundamental and products, referred to the available power of the source. It is read at -40 dBm a tone, and the bench fails unless the products rise within 0.3 dB per dB of 3 dB per dB from -40 to -30 dBm. It takes about 5 minutes of CPU time a corner.

From ``signoff run signoff/tyrian_twopath.toml`` with the low band's cascode gate stack, drawn cells, and the model's figures from the same run:

=======================================  =====  =======  ======  ======  =======
Figure                                   tt     ss_cold  ss_hot  ss_bcs  ff_cold
=======================================  =====  =======  ======  ======  =======
Gain at -40 dBm a tone (dB)              13.39  13.12    11.29   12.06   15.31
IIP3 at -40 dBm a tone (dBm)             -8.35  -9.28    -7.85   -8.59   -9.07
IM3 slope, -40 to -30 dBm (dB/dB)        3.03   3.06     3.02    3.02    3.06
IIP3 read at -30 dBm a tone (dBm)        -8.57  -9.66    -8.01   -8.76   -9.48
IIP3 of the model (dBm)                  -8.75  -9.50    -8.44   -9.19   -9.17
Model before the wiring allowance (dBm)  -8.15  -8.90    -7.84   -8.59   -8.57
=======================================  =====  =======  ======  ======  =======

The model reads 0.10 to 0.60 dB below the drawn cells. The buffer sets most of the intercept: alone it gives -7.52 dBm at ss_cold in the model, against -0.34 dBm for everything ahead of it and 0.24 dBm for the cascode alone. With the cascode gate at vdd the cascode kept about 0.45 V at tt and ff_cold, and the front end gave -3.8 and -5.9 dBm at ``buf_in`` on the drawn cells; in the low band its gate now comes from the bias block's stack (``doc/failures.rst``).

The supply and temperature crossings of the same bench ran once, outside the sign-off, on the drawn cells (``signoff sim bench/crossings.toml twotone_lb``, in ``make crossings``):

===============================  ============================
Crossing                         IIP3 at -40 dBm a tone (dBm)
===============================  ============================
ss, 1.08 V, -40 C, bcs passives  -10.13
ff, 1.08 V, -40 C, bcs passives  -9.52
tt, 1.32 V, -40 C                -8.84
ss, 1.32 V, -40 C, wcs passives  -8.76
===============================  ============================

The first misses -10 dBm, since its bcs passives add 0.8 dB of gain in front of the follower over ss_cold, and it stands in ``signoff/pending``.

The ``iip3`` bench (``make iip3``, outside the sign-off) runs the same two tones at six levels from -50 to -25 dBm a tone on the schematic at tt and ss_cold, for the curve, and ``iip3_hb`` does the same in the high band at 4.00 and 4.02 GHz, which no row holds:

=================================  =====  =======  =============  ==================
Figure                             tt     ss_cold  high band, tt  high band, ss_cold
=================================  =====  =======  =============  ==================
Gain at -50 dBm a tone (dB)        13.38  13.06    17.15          17.44
IIP3 at -40 dBm a tone (dBm)       -7.73  -8.64    -12.19         -12.83
IM3 slope, -50 to -35 dBm (dB/dB)  3.00   3.00     3.01           3.02
IIP3 read at -25 dBm a tone (dBm)  -8.59  -9.88    -13.65         -14.71
=================================  =====  =======  =============  ==================

Above -35 dBm a tone the reading falls, because the follower's 3.3 mA into 50 ohm limits the negative swing of the output. The plot shows the low band.

.. image:: plots/iip3.png

Currents
--------

From ``signoff sim signoff/tyrian_twopath.toml power --corner tt,ss_cold,ss_hot,ss_bcs,ff_cold --samples 0``, drawn cells with the bypass drawn, which read the same figures as before it to the digits given. Each mode is an operating point. The buffer and bias currents are given together, because the extracted netlist renumbers its devices, and the bias includes the 100 uA reference.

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
Low band   ff_cold  64       5.625       6.261          5.953      0.153       10.16               4.23
Low band   ss_cold  64       4.667       5.216          4.953      0.135       4.11                12.21
High band  ff_cold  64       5.711       6.416          6.030      0.159       10.25               3.58
High band  ss_cold  64       4.728       5.370          5.024      0.143       4.37                11.04
=========  =======  =======  ==========  =============  =========  ==========  ==================  ==================

Every mean stands at least 3.58 sigma inside both limits of its row (the high band at ff_cold, below 6.6 mA), in the run with the bypass drawn. The spread is mostly the path diode's own mismatch, since the kit's model draws a length error of 2 nm for every instance whatever its size, and a threshold error that falls with the root of its area. The path diode is therefore four repeated fingers at 1:10 of its input device. In runs of the power deck with 256 seeds at ss_cold, outside the sign-off, the per-finger extraction and the schematic gave the same spread within 4% (0.172 against 0.178 mA in the low band), and blocks of 64 of those seeds ranged from 0.156 to 0.195 mA on either netlist, so the wider extracted spread once seen in 64 samples was sampling error. The kit's mismatch has no gradient, so no simulation shows what the common-centroid placement buys.

Noise contributors
------------------

From ``make noise`` with the low band's cascode gate stack, which runs both band benches at ss_hot on the drawn cells and tabulates one ``.noise`` point of each with ``doc/noise_table.py``. Each entry is a share of F - 1.

The extracted netlist numbers its devices, so each device is put into its group by its model and the nets it connects. Drain and source count as a pair, since the layout may swap them. A device that fits no group stops the table. Every device of the idle input path, its coils included, is counted in the idle path. The table is refused unless the shares add up to the F - 1 of the noise point within 1%, and that point agrees with the bench's own sweep within 1%.

=====================  =================  ================
Group                  2.4 GHz, low band  5 GHz, high band
=====================  =================  ================
Input device           0.424              0.290
Gate coil Lg           0.176              0.275
Band switch            0.145              0.117
Load tuning            0.076              0.002
De-Q rppd              0.074              0.039
Cascode                0.061              0.252
Buffer follower        0.061              0.068
rhigh gate feed        0.032              0.072
Ls and L_load          0.032              0.016
Buffer current source  0.031              0.036
Buffer damping rppd    0.026              0.005
Output switch          0.009              0.007
Idle path              0.007              0.007
Other (13 groups)      0.012              0.011
Sum of the shares      1.165 (3.35 dB)    1.196 (3.42 dB)
F - 1 of the bench     1.165 (3.35 dB)    1.196 (3.42 dB)
=====================  =================  ================

The other 13 groups give 0.012 and 0.011 together: L_peak, the rhigh that holds ``rfin`` at 0 V, the switch gate rhigh, the MIMs, the cascode and buffer gate feeds, the bias block, the bypass pad, the gate clamp and the ties that the extraction adds to floating metal. The load-tuning branch gives 0.076 at 2.4 GHz, where its rppd and switch are the tank's loss, and 0.002 at 5 GHz, where it is open. The low band's input device gives 0.424, since the larger Cex lowers its gain, and the cascode gate stack is among the bias block's shares in the other groups. In the high band at 5 GHz the input device, its gate coil and the cascode take over two thirds of F - 1. The idle path gives 0.007 at 5 GHz, mostly its gate coil, reached through the 20 fF across the open low-band switch.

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

From ``signoff run signoff/tyrian_twopath.toml`` with the bypass and the band-tuned load drawn, drawn cells.

===================================  =====  =======  ======  ======  =======
Figure                               tt     ss_cold  ss_hot  ss_bcs  ff_cold
===================================  =====  =======  ======  ======  =======
Gain, enable window (dB)             14.39  13.94    12.35   13.07   16.30
Gain, rise window (dB)               17.96  18.25    16.34   16.77   19.28
Gain, fall window (dB)               14.42  14.21    12.43   13.07   16.30
Settling error, enable window (%)    0.01   0.87     0.23    0.03    0.04
Settling error, rise window (%)      0.03   0.82     0.10    0.06    0.06
Settling error, fall window (%)      0.01   0.82     0.13    0.03    0.04
Selected device, enable window (mA)  5.47   4.91     5.00    5.02    5.96
Selected device, rise window (mA)    5.54   4.98     5.09    5.11    6.03
Selected device, fall window (mA)    5.47   4.92     5.00    5.02    5.96
Idle device, greatest (nA)           19     11       20      18      12
Output step, BAND rise (mV)          68.6   45.9     35.9    29.9    120.2
Output step, BAND fall (mV)          56.2   45.6     38.8    32.5    112.4
Settling to 1 mV, BAND rise (ns)     64     100      75      44      53
Settling to 1 mV, BAND fall (ns)     63     89       70      41      54
Supply, 100 ns after EN falls (uA)   104.7  107.1    106.0   101.7   103.1
Supply, 1 us after EN falls (uA)     100.0  100.0    100.0   100.0   100.0
===================================  =====  =======  ======  ======  =======

The output step of a BAND rise fell from 119 to 71 mV at tt when the bypass was drawn, and is 68.6 mV with the band-tuned load, settling in the same time. 100 ns after EN falls the supply still carries 1.7 to 7.1 uA above the reference, where it carried under 0.5 uA before the decode, and 1 us after it is within 0.1 uA of the reference.

Crossings
---------

From ``make crossings``, run once outside the sign-off with the bypass drawn, drawn cells. Each bench runs once, without mismatch. ff_wcs is ff at 1.32 V and -40 C with wcs passives, and ff_hot_low is ff at 1.08 V and 85 C with typical passives. The power row is defined at 1.2 V, so at ff_wcs the power bench runs at 1.2 V.

=================================  ======  ==========
Figure                             ff_wcs  ff_hot_low
=================================  ======  ==========
S21 at 2.4 GHz (dB)                15.76   13.29
NF at 2.4 GHz (dB)                 1.72    2.86
S11 worst, low band (dB)           -12.9   -11.7
S21 least, high band (dB)          15.14   12.70
NF greatest, high band (dB)        2.07    3.34
S11 worst, high band (dB)          -8.6    -8.5
K least, both bands, to 30 GHz     11.5    14.1
Ringing after 5 ns, both bands     1.2e-4  1.1e-4
Transient gain, least window (dB)  15.53   13.29
Greatest idle input device (uA)    0.02    0.60
Supply 1 us after EN falls (uA)    100.0   100.5
Power, greater mode (mW)           11.93   10.48
=================================  ======  ==========

Every binding row holds at both crossings; the stretch rows miss there as at the corners (2.86 dB of low-band NF at ff_hot_low). At ff_wcs the power bench reads 11.93 mW at 1.2 V without mismatch, 0.07 mW inside the 12 mW that the row asks at tt, so ff passives at 1.2 V are where the power margin is least. At ff_hot_low the idle input device leaks 0.60 uA in the function bench, within its 1 uA bound but the closest figure to it, and the disabled supply carries 0.5 uA above the reference 1 us after EN falls.

Stability
---------

The ``ringdown`` bench kicks both ports with a 10 ps, 20 mV pulse and compares the peak-to-peak swing at ``rfout`` and ``buf_in`` 5 ns later with the first nanosecond. It runs at steps of at most 10 ps, which read both ratios within 9% of a 2 ps cap at every corner (5% at tt). The ratio is at most 1.9e-4 (ss_hot) on the drawn cells in the sign-off with the bypass drawn, against a bound of 0.01.

Current density
---------------

Every DC path above 0.5 mA is held to the figures of the SG13G2 Process Specification, Rev. 1.2, section 2.15 (Maximum Current Densities, 11 years at 105 C) and section 2.8 (Rppd): 1 mA per um of Metal1, 2 mA per um of Metal2 to Metal5, 15 mA per um of TopMetal1, 0.3 mA per contact, 0.4 mA per Via1 to Via4 cut, 1.4 mA per TopVia1 cut and 1.2 mA per um of rppd. The ``density`` bench (``layout/density.py``) reads the GDS, finds the shapes of each path's net, and computes the largest current that can flow between the path's two terminals within those figures, as a maximum flow through the shapes. It does so three times, with every limit, with the metal alone and with the cuts alone, which gives the narrowest metal and the fewest cuts. The current of each path comes from operating points of the macro in both modes at the corner. The mirror sets every one of these currents, so the operating points run on the kit's mismatch models with the seeds of the mirror rows' 16 samples, and each path takes the greatest current over both modes and all samples. The copy legs have no branch of their own in the drawn netlist, so the check reads them from 0 V sources that it adds between the path diodes and vss. The row density_over counts the paths over at every corner.

The paths are those of the RF cascode and the buffer, and one for each net of the two copy legs, from the vdd port through the band's rail switch, its 22 copy units, the replica cascode and the path diode to the vss port. The master and buffer reference legs are set to 50 and 100 uA and have no path.

The table is from ``signoff sim signoff/tyrian_twopath.toml density --corner ff_cold``, where the currents are highest. The follower path counts the whole supply current less the load coil's, so it includes the bias legs.

================  =========  ============  =============================================================  ===================  ============  ===========  ======
Path              Net        Current (mA)  Narrowest metal                                                Fewest cuts          Allowed (mA)  Utilisation  Result
================  =========  ============  =============================================================  ===================  ============  ===========  ======
load_rdeq         load       6.360         Metal3 4.380 um, 8.760 mA                                      26 Cont, 7.800 mA    7.800         0.816        ok
rdeq_cascode      drain      6.360         Metal3 7.410 um, 14.820 mA                                     26 Cont, 7.800 mA    7.800         0.816        ok
cascode_input_lb  casc       6.214         Metal4 4.800 um, 9.600 mA                                      48 Via2, 19.200 mA   9.600         0.648        ok
cascode_input_hb  casc       6.360         Metal4 4.800 um, 9.600 mA                                      48 Via2, 19.200 mA   9.600         0.663        ok
input_source_lb   src_lb     6.214         Metal4 14.570 um, 29.140 mA                                    160 Via1, 64.000 mA  29.140        0.214        ok
input_source_hb   src_hb     6.360         Metal4 14.570 um, 29.140 mA                                    180 Via1, 72.000 mA  29.140        0.219        ok
vdd_follower      vdd        4.640         Metal4 3.000 um, 6.000 mA                                      27 Via3, 10.800 mA   6.000         0.774        ok
follower_source   bs         4.640         Metal4 18.660 um, 37.320 mA                                    34 Via2, 13.600 mA   13.600        0.342        ok
source_vss        vss        4.640         Metal1 1.890 um + Metal2 1.700 um, 5.290 mA                    27 Via2, 10.800 mA   5.290         0.878        ok
vdd_switch_lb     vdd        0.584         Metal3 0.600 um, 1.200 mA                                      2 Via3, 0.800 mA     0.800         0.730        ok
switch_copy_lb    rail_lb    0.584         Metal5 0.500 um, 1.000 mA                                      2 Via3, 0.800 mA     0.800         0.730        ok
copy_cascode_lb   vb_lb      0.584         Metal4 0.600 um, 1.200 mA                                      2 Via3, 0.800 mA     0.800         0.730        ok
cascode_diode_lb  dl_lb      0.584         Metal3 0.450 um, 0.900 mA                                      2 Via3, 0.800 mA     0.800         0.730        ok
diode_vss_lb      vss        0.584         Metal1 0.320 um + Metal3 0.800 um, 1.920 mA                    16 Via1, 6.400 mA    1.520         0.385        ok
vdd_switch_hb     vdd        0.585         Metal3 0.600 um, 1.200 mA                                      2 Via3, 0.800 mA     0.800         0.732        ok
switch_copy_hb    rail_hb    0.585         Metal5 0.500 um, 1.000 mA                                      2 Via3, 0.800 mA     0.800         0.732        ok
copy_cascode_hb   vb_hb      0.585         Metal3 0.450 um, 0.900 mA                                      2 Via3, 0.800 mA     0.800         0.732        ok
cascode_diode_hb  dl_hb      0.585         Metal3 0.450 um, 0.900 mA                                      2 Via3, 0.800 mA     0.800         0.732        ok
diode_vss_hb      vss        0.585         Metal1 0.320 um + Metal3 0.800 um, 1.920 mA                    18 Via1, 7.200 mA    1.520         0.385        ok
rdeq_body         rdeq body  6.360         rppd 9.000 um, 10.800 mA                                                            10.800        0.589        ok
================  =========  ============  =============================================================  ===================  ============  ===========  ======

The tightest figure is the foot of the buffer's vss rail, at 0.878: the edge ring gives way to the input pad switch on its left side and no longer carries current round to the port's far end, so the rail's foot meets the port on Metal1 and Metal2 alone. Next is the de-Q rppd's one row of 26 contacts at each end, at 0.816. Each copy leg carries 0.585 mA at most, and every change of layer along it has at least two cuts, so the legs stand at 0.732 on a pair of Via3 cuts. The vss band between the paths meets the edge ring only through 0.16 um guard rings, which carry 0.32 mA. The path diodes' sources therefore rise on Metal3 to a plate over the band and run on a 1 um Metal3 strap along the centre line, then up between the high-band row and the cascode to the bias block's vss rail. The bypass pad and the output switch carry no DC. A maximum flow shares the current out ideally between parallel branches, so where a path has unequal parallel branches a pass is not a proof.

The same bench at the other corners, each in its own ``signoff sim`` run, finds no path over. The greatest utilisations are 0.791 at tt, 0.704 at ss_cold and 0.699 at ss_hot and ss_bcs, all on the buffer's vss rail, and the copy legs reach 0.685 at tt and 0.639 at ss_cold.

Not measured
------------

- The high band's two-tone IIP3 runs on the schematic only, at tt and ss_cold, and no row holds it. The low band's runs on the drawn cells at two levels, -40 and -30 dBm a tone, and its curve to -25 dBm comes from the schematic.
- Out-of-band rejection has no bench. The LNA modes' P1dB and blocker loss are printed (``make largesignal``) but no row holds them, nor the LNA modes' S22 or the high band's IIP3.
- The bypass NF, its mismatch and its IIP3 at the schematic were not simulated.
- The noise contributors are taken at ss_hot only.
- The model holds no wiring of the drawn core and no capacitance nonlinearity. Its IIP3 takes the drawn cells' gain to ``buf_in`` and a fixed wiring allowance of 0.6 dB, set from the comparison with the drawn cells' two tones at the five corners in the run named under Linearity, and no row compares the two.
- The supply and temperature crossings of the low band's two tones ran once (``make crossings``), not in the sign-off.
- The leakage of the turn-off switches while EN is high comes from one operating point of the schematic.
- ESD at the pins belongs to the chip's pads and is not part of the macro.
