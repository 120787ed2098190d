Band-tuned load
===============

The shared load was a 46 ohm de-Q rppd in series with a 4.5 nH load coil, from ``drain`` to vdd. With the drain node's 0.39 pF (cascode drain, wiring, and the buffer's input through ``l_peak``) it peaked near 3.5 GHz and selected neither band. On the drawn cells at tt the high-band mode gave 19.4 dB at 3.5 GHz and 14.2 dB at 5 GHz, and the low-band mode gave more gain at 3.3 GHz (15.1 dB) than at 2.44 GHz (14.4 dB). The load is now tuned by BAND with kit devices only, and the six coils stay as they were, apart from the load coil's value.

Circuit
-------

In the low-band mode a cap_cmim ``C_tune`` is switched across the load coil, from ``load`` to vss through an rppd and an sg13_lv NMOS switch ``M_tune``. The coil then resonates with it near 2.1 GHz, below the band, and the rppd keeps the tank's Q low. In the high-band mode the switch is open, and only the open branch stays on ``load``.

.. code-block:: none

   drain --[R_deq 46 ohm]-- load --[L_load 4.0 nH]-- vdd
                             |
                          C_tune  1.0 pF
                             |
                            tr --[R_tune 30 ohm]-- tn ---[rhigh 26k]--- vss
                                                   |
                                                M_tune  32 um, gate from sel_lb through 26k rhigh
                                                   |
                                                  vss

========  =============================================  ===============================================================
Device    Size                                           Reason
========  =============================================  ===============================================================
C_tune    cap_cmim, 22 by 31 um                          tunes the 4.0 nH coil with the drain node to about 2.1 GHz
R_tune    rppd, 7 by 0.6 um                              with the switch, 52 ohm in the branch at tt, which sets the tank's Q
M_tune    sg13_lv_nmos, 32 um in 8 fingers, L 0.13 um    19 ohm at tt, and 16 fF of open branch on ``load``
R_tg      rhigh 26 kohm, gate feed from ``sel_lb``       floats the gate at RF, as on every other switch
R_hold    rhigh 26 kohm, ``tn`` to vss                   holds the switch channel at 0 V when it is open
========  =============================================  ===============================================================

``sel_lb`` already exists. It is high only in the low-band LNA mode, so the switch is open in the high band, in bypass and with EN low. No control pin or decode is added. The cascode block gains one port, ``tune``, wired to ``sel_lb`` in the core.

Both plates of ``C_tune`` keep their DC in every mode: the top plate sits at ``load`` (vdd less 33 mV) and ``tn`` at 0 V, held by the switch when it is on and by the rhigh when it is off. A BAND change therefore moves no charge on the tank. The switch gate settles through its 26 kohm feed in about 5 ns, and a mode change still settles with the input path's gate node (0.25 us at ss_cold).

In the layout the switch, the rppd and the MIM sit in the free corner left of the low-band copy-leg capacitor, below the low-band block capacitor. The MIM's top plate reaches the load line on TopMetal2 along the bottom edge, crossing the drain line, and kept 5 um from the bypass pad's TopMetal2 line, which first added 6 fF to ``load``.

What the switch costs
---------------------

A 40 um and a 60 um device were simulated alone with the gate at vdd and the channel at 0 V, at 2.44 GHz, and the 32 um figures are scaled from the 40 um ones:

========  ============  ==============
Corner    Ron, 32 um    Ron, 60 um
========  ============  ==============
tt        19.4 ohm      10.4 ohm
ss_hot    26.8 ohm      14.3 ohm
ff_cold   15.6 ohm      8.4 ohm
========  ============  ==============

In the low band the branch's loss sets the tank's Q. The model reads 52 ohm in series with 1.03 pF at tt and 61 ohm with 1.13 pF at ss_hot, so the switch's spread over the corners moves the Q by about a sixth. In the high band the open branch is 16 to 17 fF on ``load`` (model), from the switch's drain junction and overlap and the MIM's plate parasitics in series with ``C_tune``. Each fF on ``load`` costs about 0.016 dB of the high band's least S21, so a 60 um switch would have cost 0.2 dB more at 5 GHz.

The trade in the low band
-------------------------

The follower limits the macro's IIP3 at 2.4 GHz, so every dB of gain that the tank adds at 2.44 GHz costs a dB of IIP3, and the specification's row is -10 dBm. A tank with the switch alone rejects 3.3 to 5 GHz by 6.96 dB at worst, but raises the gain at 2.44 GHz by up to 2.9 dB and takes the model's IIP3 to -12.2 dBm at ff_cold. Tuning the tank lower brings the gain back, but puts its peak at 1.8 to 1.95 GHz, 3.5 to 4 dB above the band. The series rppd lowers the tank's Q instead: at 30 ohm the model's IIP3 was -9.40 dBm at ss_cold and the rejection 4.81 dB at ss_hot, short of the 6 dB row. The drawn cells' own two tones later missed -10 dBm at ss_cold and ff_cold, and the larger low-band Cex that mends them leaves 4.41 dB of rejection (``doc/failures.rst``). The tank peaks at 2.08 to 2.15 GHz, 0.8 dB above 2.44 GHz (tt, ss_hot and ff_cold).

The trade in the high band
--------------------------

The high band's gain is the product of the input network's gate transfer and the load. On the drawn cells at tt the gate voltage of the high-band device falls by 5.6 dB from 3 to 5 GHz, as an inductively degenerated input does at match, while drain over gate is flat within 0.6 dB. A flat high band needs a load that rises by 5.6 dB from 3 to 5 GHz. With the drain node's capacitance fixed, that is a smaller coil or more de-Q, which lowers the load at 3 to 4 GHz. The buffer's and the de-Q rppd's noise then rise at 5 GHz, and the smaller load at 3 GHz lowers the Miller capacitance of the input device, which raises S11 at 3 GHz.

Searches of the load coil, the de-Q rppd, ``l_peak`` and the high-band input network on the netlist of the drawn cells gave these best points (worst of tt, ss_bcs, ss_hot and ff_cold):

============================  ================  ==================  ============
High-band ripple, 3 to 5 GHz  High-band NF max  High-band S11 max   rejection_hb
============================  ================  ==================  ============
5.3 dB (first drawn load)     3.48 dB           -7.2 dB             -1.9 dB
3.5 dB                        3.60 dB           -7.15 dB            1.6 dB
2.6 dB                        3.62 dB           -7.15 dB            0.3 dB
2.2 dB                        3.65 dB           -7.05 dB            0.5 dB
============================  ================  ==================  ============

The project holds high-band NF at 3.5 dB and the specification holds S11 at -7 dB, so the high band is made only as flat as those rows allow. The load coil is 4.0 nH, and ripple_hb and rejection_hb stay open in ``signoff/pending``. At 5 GHz the cascode (0.25 of F - 1 at ss_hot) and the gate coil (0.28) outweigh the load, so a flatter high band needs a flatter input network or less capacitance on ``drain`` and ``casc``.

Large signals
-------------

In the low band the switch is on and carries the tank's RF current. In the high band it is open and ``tn`` follows the swing on ``load`` through ``C_tune``. At 0 dBm in the high band (the survival case, ff_cold) the review saw ``tn`` swing from -0.98 to +1.47 V with the plan's 40 um switch: the drain junction conducts on the negative peaks and shifts ``tn`` up by 0.48 V, which the 26 kohm rhigh drains in about 31 ns, and the worst voltage on the switch was 1.48 V. The survival bench reads every sg13_lv device, so the switch is in the survival rows.

Rows
----

Project rows on the band benches at every corner: ``ripple_hb`` (S21 greatest less least over 3 to 5 GHz, high band, at most 2.0 dB), ``rejection_lb`` (S21 at 2.44 GHz less the greatest over 3.3 to 5.0 GHz, low band, at least 6 dB) and ``rejection_hb`` (the least over 3 to 5 GHz less the greatest over 2.4 to 2.5 GHz, high band, at least 0 dB, aim 6 dB). The band benches add a sweep from 1 to 8 GHz in 25 MHz steps for them, and write it as ``full.s2p``.
