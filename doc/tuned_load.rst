Band-tuned load
===============

The shared load is a 46 ohm de-Q rppd in series with the 4.5 nH load coil, from ``drain`` to vdd. With the drain node's 0.39 pF (cascode drain, wiring, and the buffer's input through ``l_peak``) it peaks near 3.5 GHz and selects neither band. On the drawn cells at tt the high-band mode gives 19.4 dB at 3.5 GHz and 14.2 dB at 5 GHz, and the low-band mode gives more gain at 3.3 GHz (15.1 dB) than at 2.44 GHz (14.4 dB). We tune the load by BAND with kit devices only, and keep the six coils.

Circuit
-------

A cap_cmim ``C_tune`` is switched across the load coil in the low-band mode, from ``load`` to vss through an sg13_lv NMOS switch ``M_tune``. With it the coil resonates at 2.44 GHz, and the coil's own loss, the switch's on-resistance and the de-Q rppd in series set the tank's Q. In the high-band mode the switch is open, and only the switch's off capacitance, in series with ``C_tune``, stays on ``load``.

.. code-block:: none

   drain --[R_deq 46 ohm]-- load --[L_load]-- vdd
                             |
                          C_tune  about 1.2 pF
                             |
                            tn ---[rhigh 26k]--- vss
                             |
                          M_tune  40 um, gate from sel_lb through 26k rhigh
                             |
                            vss

========  =============================================  ===========================================================
Device    Size                                           Reason
========  =============================================  ===========================================================
C_tune    cap_cmim, about 28 um square                   resonates the load coil at 2.44 GHz with the drain node
M_tune    sg13_lv_nmos, 40 um in 8 fingers, L 0.13 um    Ron 15.5 ohm at tt adds to the tank loss, Coff 26 fF
R_tg      rhigh 26 kohm, gate feed from ``sel_lb``       floats the gate at RF, as on every other switch
R_hold    rhigh 26 kohm, ``tn`` to vss                   holds the switch channel at 0 V when it is open
========  =============================================  ===========================================================

``sel_lb`` already exists. It is high only in the low-band LNA mode, so the switch is open in the high band, in bypass and with EN low. No control pin or decode is added. The cascode block gains one port, ``tune``, wired to ``sel_lb`` in the core.

Both plates of ``C_tune`` keep their DC in every mode: the top plate sits at ``load`` (vdd less 40 mV) and ``tn`` at 0 V, held by the switch when it is on and by the rhigh when it is off. A BAND change therefore moves no charge on the tank. The switch gate settles through its 26 kohm feed in about 2 ns, and a mode change still settles with the input path's gate node (0.25 us at ss_cold).

What the switch costs
---------------------

Simulated on one device with its gate at vdd and its channel at 0 V, at 2.44 GHz:

========  ====  ======  =======
Corner    Ron   Coff    Ron with 60 um
========  ====  ======  =======
tt        15.5  26 fF   10.4
ss_hot    21.4  27 fF   14.3
ff_cold   12.5  26 fF   8.4
========  ====  ======  =======

In the low band the Ron sits in series with ``C_tune`` (55 ohm at 2.44 GHz), so the tank's Q, and with it the rejection of 3.3 to 5 GHz, falls as Ron rises. A 60 um switch keeps about 1 dB more rejection than a 40 um one, but puts 39 fF instead of 26 fF on ``load`` in the high band, which costs 0.3 dB of high-band gain at 5 GHz. We take 40 um.

In the high band the open branch (the switch's drain junction and overlap, the MIM's plate parasitics, the rhigh) is about 60 to 80 fF in series with ``C_tune``, all of it on ``load``. It resonates with the load coil well above 5 GHz and lowers the high band's peak. The load coil is shortened from 4.5 to about 4 nH to bring the high band back.

The trade in the high band
--------------------------

The high band's gain is the product of the input network's gate transfer and the load. On the drawn cells at tt the gate voltage of the high-band device falls by 5.6 dB from 3 to 5 GHz, as an inductively degenerated input does (its effective transconductance falls as 1/f at match), while drain over gate is flat within 0.6 dB. A flat high band needs a load that rises by about 5.6 dB from 3 to 5 GHz. With the drain node's 0.39 pF fixed, that means a smaller coil or more de-Q, which lowers the load's impedance at 3 to 4 GHz and raises the share of the buffer's and the de-Q rppd's noise.

An exploration deck of the drawn cells, with the coils, the de-Q rppd, the high-band gate coil and the high-band Cex varied together and the tuned branch in place, gave these best points (worst of tt, ss_bcs, ss_hot and ff_cold):

==========================  ================  ==================  =============
High-band ripple, 3-5 GHz   High-band NF max  High-band S11 max   Rejection_hb
==========================  ================  ==================  =============
5.3 dB (as drawn now)       3.48 dB           -7.2 dB             -1.9 dB
3.9 dB                      3.50 dB           -6.9 dB             -0.4 dB
2.6 dB                      3.62 dB           -7.2 dB             0.3 dB
2.2 dB                      3.65 dB           -7.0 dB             0.5 dB
==========================  ================  ==================  =============

The project's high-band NF row holds the drawn cells at 3.5 dB, and the S11 row at -7 dB, so the high band can be made flatter only by as much as those two rows allow. At 5 GHz the cascode (0.25 of F - 1 at ss_hot) and the gate coil (0.28) outweigh the load, so the NF that flattening costs cannot be won back in the load. We retune the high band as far as the NF and S11 rows allow, and keep its ripple and rejection rows open if they are still missed after three recorded attempts.

Low-band figures
----------------

With ``C_tune`` and a 40 um switch on the drawn cells and a 4 nH load coil (exploration deck, low-band coils unchanged):

===========  ===============  ============================  =======  =========
Corner       S21 at 2.44 GHz  S21 at 2.44 less worst 3.3-5  NF       S11 worst
===========  ===============  ============================  =======  =========
ss_bcs       13.7 dB          7.5 dB                        2.96 dB  -12.1 dB
ss_hot       12.1 dB          6.9 dB                        3.07 dB  -13.9 dB
ff_cold      17.1 dB          8.7 dB                        1.67 dB  -14.6 dB
===========  ===============  ============================  =======  =========

The low band's gain rises by about 1 dB against today's, and its NF falls by 0.05 to 0.15 dB, since the tank raises the load at 2.44 GHz over the buffer's noise. The model's IIP3 at 2.4 GHz (-8.35 dBm at ss_cold) loses about that 1 dB, since the buffer limits it.

Large signals
-------------

In the low band the switch is on and carries the tank's RF current, about 3 mA peak at the low band's P1dB, with 40 mV across it. In the high band it is open and ``tn`` follows the swing on ``load`` through ``C_tune``. At 0 dBm (the survival case, ff_cold) a negative peak on ``tn`` forward-biases the switch's drain junction, and a positive one stands between drain and gate. The survival bench reads every sg13_lv device, so the switch is covered by the survival rows.

Rows
----

Project rows on the band benches at every corner: ``ripple_hb`` (S21 greatest less least over 3 to 5 GHz, high band, at most 2.0 dB), ``rejection_lb`` (S21 at 2.44 GHz less the greatest over 3.3 to 5.0 GHz, low band, at least 6 dB) and ``rejection_hb`` (the least over 3 to 5 GHz less the greatest over 2.4 to 2.5 GHz, high band, at least 0 dB, aim 6 dB).
