Bypass gain step
================

The bypass mode passes ``rfin`` to ``rfout`` through a resistive T pad with a small, flat loss and a high intercept, while the LNA's bias is off. A receiver switches to it when a strong signal would compress the LNA. The pad is two series sg13_lv switches with one rppd from their common node to vss. The switches make the series arms of the T, so no series resistor is needed, and the shunt rppd sets the loss.

The output is a pair of switches. In the LNA modes an output switch joins the buffer's output capacitors to ``rfout``, and in bypass it opens, so that the off follower's source node no longer loads the pad (design review, finding 31).

.. code-block:: none

   rfin --+-- M_byp_in --+-- M_byp_out --------------------+-- rfout
          |              |                                 |
      (LNA paths)      R_shunt    buffer -- C_out -- M_out_sw
                         |
                        vss

Every switch gate is fed through 26 kohm rhigh, as the band switches are, so each gate floats at RF and follows its channel. Every node of the pad sits at 0 V DC, held by the shunt rppd, so the switches need no DC-block capacitor. The output switch's channel is held at 0 V by a 26 kohm rhigh on its buffer side. In bypass ``rfout`` therefore has about 100 ohm to vss at DC, as ``rfin`` has 26 kohm in every mode, and the load must be AC-coupled or sit at 0 V.

Control
-------

A new pin ``byp`` is added after ``en``. The macro's pin order becomes ``rfin rfout band en byp iref vdd vss``.

=====  =====  ======  ===================================================================
EN     BYP    BAND    Mode
=====  =====  ======  ===================================================================
0      any    any     Off. Every switch open, every bias off, the reference still sunk
1      0      0       LNA, 2.4 GHz path
1      0      1       LNA, 3 to 5 GHz path
1      1      any     Bypass. Both band switches open, LNA bias off, the pad switches on
=====  =====  ======  ===================================================================

The bias block forms the internal controls from single transistors as static CMOS gates. They act only at a mode change.

===========  ==============================  ==========================================================================
Net          Function                        Drives
===========  ==============================  ==========================================================================
``byp_b``    not BYP                         the bypass NOR
``lna``      NOR(``en_b``, BYP)              the ``pgate`` pull-up, the rhigh feeds of the cascode gate, follower gate and output switch
``lna_b``    not ``lna``                     the pull-downs of ``iref``, ``vb_lb``, ``vb_hb`` and ``nbias``, the band-select NORs
``sel_lb``   NOR(``lna_b``, BAND)            low-band switch gate feed, and its inverse the low-band gate clamp
``sel_hb``   NOR(``lna_b``, ``band_b``)      high-band switch gate feed, and its inverse the high-band gate clamp
``byp_on``   NOR(``en_b``, ``byp_b``)        both pad switch gate feeds
===========  ==============================  ==========================================================================

The cascode gate and the follower gate are now fed from ``lna`` rather than from vdd. In the LNA modes ``lna`` sits at vdd through a PMOS that carries no DC current, so the bias is unchanged. In bypass and off both gates fall to vss. The PMOS pull-up on ``pgate`` moves from EN to ``lna``, so the buffer reference leg and every copy leg stop in bypass. The pull-down on ``iref`` moves to ``lna_b`` too, because otherwise the NMOS master, whose gate is ``iref``, would sink about 55 uA from the pulled-up ``pgate`` (design review, finding 34). In bypass the reference current then flows to vss through that pull-down.

A side effect is that EN low now opens the selected band switch and grounds the cascode gate. Both were left on before, and the isolation of the off state suffered from it.

Budgets
-------

Switch on-resistance and off capacitance were taken from an operating point and an ``.ac`` run of one sg13_lv_nmos of 40 um in 8 fingers, schematic, with its gate at vdd for Ron and floating through 26 kohm to vss for the capacitance seen from the drain with the source grounded.

=========  ==========  ============  ============
Corner     Ron (ohm)   C_off (fF)    Source
=========  ==========  ============  ============
tt         15.7        about 18      schematic
ss_hot     21.9                      schematic
ff_cold    12.6        17.8          schematic
=========  ==========  ============  ============

**Loss.** The pad is two switches of 40 um and a shunt rppd of 2.6 um by 0.6 um (87 ohm at tt, from the model's block simulation). The plan's first figures were checked by the review, which found 5.5 dB of loss at tt for the first shunt rather than the 4.8 dB written here before, and -5.5 to -7.7 dB over the corners and over 2.3 to 5 GHz. The row is -9 to -3 dB. The schematic of the final pad gives -4.8 to -6.5 dB.

**Match.** The resistive pad holds both ports within 10 ohm of 50 ohm at every corner, and what sets S11 and S22 at 5 GHz is the capacitance of the ports in bypass. On ``rfin`` this is both open band switches with their idle paths behind them, 65 fF of drawn wiring and 18 fF of the pad switch, about 0.25 pF, which gives about -12.5 dB at 5 GHz.

The first plan left the buffer's output capacitors on ``rfout``, in series with the off follower's source node. The review measured 0.35 to 0.37 pF there on the drawn cells and -9.0 to -9.8 dB of S22 at 5 GHz, a miss at every corner, and showed that no resistive pad reaches -10 dB with that load (design review, finding 31). Raising the source node's DC level to shrink its junctions would take only 43 fF off (schematic, tt). The output switch was taken instead. Open, it puts about 0.1 pF of its own on ``rfout``, and the schematic gives -14.9 to -18.6 dB of S22.

**Intercept.** The pad alone reads +24 dBm of IIP3 at tt from tones of -10 to 0 dBm at 2.44 and 2.48 GHz. The open band switches on ``rfin`` add distortion on the negative peaks, where a grounded gate sees its source fall below vss. The review read +20.2 dBm at ss_cold and +25.3 dBm at ff_cold with the first plan, tones of 0 dBm. The rows are +10 dBm of IIP3 and 0 dBm of input P1dB.

**The output switch in the LNA modes.** It is 240 um wide, 2.6 ohm at tt and 3.7 ohm at ss_hot, in series with the follower's 26 ohm into 50 ohm. On the schematic at ss_bcs it costs 0.6 dB of S21 in both bands (a first cut of 160 um), which the low band's 3 dB and the high band's 1.2 dB of margin on the drawn cells can carry. Its noise comes after the gain and adds little.

**Off capacitance in the LNA modes.** The open input pad switch puts about 18 fF on ``rfin``, with the shunt rppd behind it. The review measured 0.14 dB of high-band S11 spent at ss_bcs, where the margin was 0.36 dB, and found that 30 fF more of pad wiring on ``rfin`` would fail it (design review, finding 32). The switch is drawn at the ``rfin`` port for this reason. On ``rfout`` the open pad switch sits beside the closed output switch and costs little against the follower's 26 ohm.

**Supply current.** In bypass the 100 uA reference flows to vss through its pull-down, and nothing else carries DC current. The row is 200 uA.

**Settling.** Entering bypass, each pad switch gate charges through 26 kohm into about 60 fF (a few ns), and the band switch gates discharge through 26 kohm from 0.3 pF (about 8 ns), after which the LNA no longer adds to the output. The follower gate falls through 38 kohm at ss_cold from 1.35 pF (about 51 ns), and the cascode gate through 19 kohm from 2.2 pF. Leaving bypass, the bias restarts as after EN rises, which the function bench holds to 2% of the input device current within 300 ns at ss_cold. The review read 258 to 268 ns to 0.5 dB of the final gain leaving bypass at ss_cold. The row is 0.5 dB of the final gain within 1 us for every mode change.

**Survival.** In bypass at ff_cold (1.32 V) with 0 dBm at the input, the review read 1.57 V from the input pad switch's gate to its bulk, where the gate rides on the channel above vdd. This is inside the kit's 1.65 V by 80 mV, so a signal of 0 dBm average with more than about 2.4 dB of peak to average ratio exceeds it. The two-tone bench of the bypass keeps its tones at 0 dBm or less for that reason. The LNA modes are measured by the same bench. Where they exceed 1.65 V, a clamp is added only if it costs no binding row, and otherwise the row stands unmet with its figure.

Drawing
-------

The input pad switch sits at the left edge beside the ``rfin`` port, and the output pad switch and the output switch beside the ``rfout`` port, so that neither port carries a long line in the LNA modes. The common node runs between them along the bottom of the core, beside the shunt rppd. The control gates are placed in the logic row of the bias block.

Tests and rows
--------------

===============================  ==================================================================
Row                              Limit
===============================  ==================================================================
S21, 2.3 to 5 GHz, bypass        -9 to -3 dB, least and greatest
S11 and S22, 2.3 to 5 GHz        -10 dB or less
IIP3 at 2.44 GHz                 +10 dBm or more, two-tone transient through 50 ohm
Input P1dB at 2.44 GHz           0 dBm or more, transient through 50 ohm
Supply current in bypass         200 uA or less, transient
K and delta, 0.1 to 10 GHz       K above 1, abs(delta) below 1
Mode changes                     within 0.5 dB of the final gain at 1 us after each edge
Survival, ff_cold, 0 dBm, 50 ns  1.65 V or less between any two terminals of every sg13_lv device
Model against transistors        bypass S21 within 0.5 dB at 2.44 and 4 GHz
===============================  ==================================================================

The LNA modes also get their input P1dB and the gain that a -60 dBm wanted tone loses to a -20 dBm blocker, printed at every corner without a row. A planted fault puts the output pad switch's gate on ``lna`` rather than ``byp_on``.

Before the change the switch's size and the plan's budgets were reviewed by one reviewer who had no part in the plan, by working the cases through on the drawn cells. Its findings are rows 31 to 37 of the design review, each with the test that covers it.

The figures of the pad as drawn are in the datasheet, in its section on modes and large signals, and in the README's results. Every bypass row is met at every corner. The two LNA survival rows stand open with their figures, and the failure notes record the three clamps tried for them.
