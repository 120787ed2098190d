Bypass gain step
================

The bypass mode passes ``rfin`` to ``rfout`` through a resistive T pad with a small, flat loss and a high intercept, while the LNA's bias is off. A receiver switches to it when a strong signal would compress the LNA. The pad is two series sg13_lv switches with one rppd from their common node to vss. The switches make the series arms of the T, so no series resistor is needed, and the shunt rppd sets the loss.

.. code-block:: none

   rfin --+-- M_byp_in --+-- M_byp_out --+-- rfout
          |              |               |
      (LNA paths)      R_shunt        (buffer's C_out)
                         |
                        vss

Both switch gates are fed through 26 kohm rhigh, as the band switches are, so each gate floats at RF and follows its channel. Every node of the pad sits at 0 V DC, held by the shunt rppd, so the switches need no DC-block capacitor.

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
``lna``      NOR(``en_b``, BYP)              the ``pgate`` pull-up, the rhigh feeds of the cascode gate and follower gate
``lna_b``    not ``lna``                     the pull-downs of ``vb_lb``, ``vb_hb`` and ``nbias``, the band-select NORs
``sel_lb``   NOR(``lna_b``, BAND)            low-band switch gate feed, and its inverse the low-band gate clamp
``sel_hb``   NOR(``lna_b``, ``band_b``)      high-band switch gate feed, and its inverse the high-band gate clamp
``byp_on``   NOR(``en_b``, ``byp_b``)        both pad switch gate feeds
===========  ==============================  ==========================================================================

The cascode gate and the follower gate are now fed from ``lna`` rather than from vdd. In the LNA modes ``lna`` sits at vdd through an inverter's PMOS that carries no DC current, so the bias is unchanged. In bypass and off both gates fall to vss. The PMOS pull-up on ``pgate`` moves from EN to ``lna``, so the master leg, the buffer reference leg and every copy leg stop in bypass, and only the reference current flows.

A side effect is that EN low now opens the selected band switch and grounds the cascode gate, which were left on before (design review, finding 31).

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

**Loss.** With both switches of 40 um and a shunt of about 75 ohm the pad loses 4.8 dB at tt and 2.44 GHz (two-tone transient of the pad alone with 0.25 pF on ``rfin`` and 0.38 pF on ``rfout``). Over the corners the series arms run from 12.6 to 21.9 ohm, which puts S21 between about -4.3 and -6.6 dB at 2.44 GHz. The port capacitance takes about 0.5 dB more at 5 GHz. The row is -9 to -3 dB.

**Match.** The resistive pad holds both ports within 10 ohm of 50 ohm at every corner. What sets S11 and S22 at 5 GHz is the capacitance of the ports in bypass:

- ``rfin``: both band switches open (about 70 and 90 fF seen through them), their idle paths behind them, 65 fF of drawn wiring and 18 fF of the pad switch, about 0.25 pF. Alone this gives -12.5 dB at 5 GHz.
- ``rfout``: the buffer's output capacitors (9.8 pF) in series with the follower source node, whose two devices are off and whose wiring is drawn (about 0.21 pF of devices, 0.11 pF of wiring), plus 63 fF of MIM bottom plate on ``rfout`` itself and 18 fF of the pad switch, about 0.4 pF. With a resistive 50 ohm port this gives -10.9 dB at 5 GHz, the best a resistive pad can reach there is -11.2 dB. The row is -10 dB, so S22 at 5 GHz is the figure with the least margin (about 1 dB), and the pad's output resistance is kept a little below 50 ohm.

**Intercept.** The pad alone reads +24 dBm of IIP3 at tt from tones of -10 to 0 dBm at 2.44 and 2.48 GHz. The open band switches on ``rfin`` and the off follower and current source behind ``C_out`` add distortion on the negative peaks, where a grounded gate sees its source fall below vss. At 0 dBm the swing is 0.32 V on ``rfin`` and 0.17 V on ``rfout``, below a threshold at every corner. The rows are +10 dBm of IIP3 and 0 dBm of input P1dB.

**Off capacitance in the LNA modes.** Each open pad switch puts about 18 fF on its port, with the shunt rppd behind it. On ``rfin`` this adds 0.07 pF to the about 0.3 pF that the high-band match already carries (design review, finding 5), which costs about 0.1 dB of high-band S11 at ss_bcs, where the margin is 0.36 dB. On ``rfout`` it adds to the 74 fF already there and costs little against the follower's 26 ohm. Every LNA row is run with the pad in place.

**Supply current.** In bypass the reference diode sinks the 100 uA reference, and nothing else carries DC current. The row is 200 uA.

**Settling.** Entering bypass, each pad switch gate charges through 26 kohm into about 60 fF (a few ns), and the band switch gate discharges through 26 kohm from 0.3 pF (about 8 ns), after which the LNA no longer adds to the output. The follower gate falls through 26 kohm from 1.35 pF, and the cascode gate through 10.9 kohm from 2.2 pF, within 200 ns. Leaving bypass, the bias restarts as after EN rises, which the function bench holds to 2% of the input device current within 300 ns at ss_cold. The follower gate rises through 26 kohm with a time constant of about 35 ns. The row is 0.5 dB of the final gain within 1 us for every mode change.

**Survival.** In bypass at ff_cold (1.32 V) with 0 dBm at the input, the largest terminal difference is the follower's drain at vdd against its source swinging 0.17 V below vss, 1.49 V against the kit's 1.65 V. The LNA modes are measured by the same bench. Where they exceed 1.65 V, a clamp is added only if it costs no binding row, and otherwise the row stands unmet with its figure.

Drawing
-------

The input pad switch sits at the left edge beside the ``rfin`` port, and the output pad switch beside the output capacitors, so that neither port carries a long line in the LNA modes. The common node runs between them along the bottom of the core, beside the shunt rppd. The six control gates are placed in the logic row of the bias block.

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
