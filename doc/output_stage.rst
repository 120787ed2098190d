Output stage that sources and sinks
===================================

The buffer is a class-A NMOS follower, 200 um wide, with a 3.3 mA current source as its only pull-down. Into 50 ohm it cannot pull ``rfout`` more than about 165 mV below its mean, so both LNA modes compress on the negative half-cycle, and it takes a third of the macro's power. This note is the plan for its replacement, with its review and a first drawn trial. The trial is not the product. Its review showed that the stage alone cannot meet the P1dB and blocker rows at 1.08 V, and on the drawn cells it missed the high band's drawn-cell NF row, so the class-A follower stays in ``lna_core`` (see Status below).

The figures below come from three kinds of run. The present design's come from ``make largesignal`` and ``signoff run signoff/tyrian_twopath.toml`` on the drawn cells. The proposed stage was first tried on a copy of the drawn netlist in which the follower, its current source and the source's diode were replaced by the schematic lines of the new stage, so every other wire keeps its extracted capacitance and the new devices have none. Those runs are marked as patched. The last sizes were then drawn by the core's layout script and signed off in DRC and LVS, and those runs are marked as drawn.

Circuit
-------

We keep the NMOS follower and turn its current source into a pull-down that is driven in antiphase. The follower's drain reaches vdd through a small rppd, so its drain node ``fd`` falls when the follower sources current and rises when it lets go. A MIM couples that swing onto the gate of the sink, which then pulls harder while the output falls.

.. code-block:: none

   vdd --[R_d 92 ohm]-- fd ----+
                               |           C_x 0.49 pF
   in --[R_damp]--||C_c||-- bg--M_f        fd --||-- sg --[R_sg 1 k]-- nbias
                               |                      |
                               bs --[R_o 12 ohm]-- bo --||C_out 9.8 pF||-- out_lna --M_osw-- out
                               |
                              M_s (gate sg)
                               |
                              vss

Sizes of the drawn trial:

===========  =================================================  ==============================================================
Device       Size                                               Reason
===========  =================================================  ==============================================================
M_f          sg13_lv_nmos, 100 um in 10 fingers, L 0.13 um      half the old width, which moves the buffer's input resonance up
                                                                 and gives 5 GHz 2 to 3 dB more gain than a 200 um follower
R_d          rppd, 5 by 1.5 um, 92 ohm                          senses the follower's current, 0.22 V of drop at 2.4 mA
C_x          cap_cmim, 18 by 18 um, 0.49 pF                     couples ``fd`` onto the sink's gate, five times its gate load
R_sg         rhigh, 1 by 0.6 um, 1.05 kohm                      DC bias of the sink's gate from ``nbias``
M_s          sg13_lv_nmos, 96 um in 24 fingers, L 0.13 um       24 times its diode at 100 uA, so 2.4 mA quiescent
R_o          rppd, 16 by 0.5 um, 12 ohm                         holds S22 at ff_cold, where the stage alone falls to about 20 ohm
M_bd         sg13_lv_nmos, 4 um, L 0.13 um                      the sink's diode, at the sink's length
R_nb, C_nb   rhigh 0.5 by 0.8 um (2.9 kohm), MIM 24 by 24 um    ``nbias`` settles in a few ns after a large tone
M_cas        150 um in 60 fingers (was 120 um)                  0.05 dB less high-band NF at 5 GHz, which pays for S11 at 3 GHz
C_ex, high   7.5 by 7.5 um (was 6 by 6 um)                      moves the high band's match back inside -7 dB at ss_bcs
===========  =================================================  ==============================================================

The coupling and output capacitors, the damping rppd, the follower's 26 kohm gate feed and the output switch stay as they are. In the drawn trial R_o lies in the gap between the follower and the sink, under the ``bs`` plate, C_x sits above the sink, and ``fd`` reaches C_x on TopMetal2.

For small signals the sink adds to the follower's transconductance through the sense path. The review measured a loop gain of 1.36 at 2.44 GHz with the output open and 0.83 into 50 ohm at tt, below the g_m,s R_d of 1.83, because the follower's own divider and C_x take their share. The stage's own output resistance is 18 to 24 ohm over the corners, and R_o and the switch bring the total to about 40 ohm.

Why not complementary followers
-------------------------------

An NMOS follower over a PMOS follower, each AC-coupled, needs their two gate-source voltages plus a current source's headroom within the supply. At ss_cold with 1 uA per um, far below any useful density, an operating point gives 0.52 V for the NMOS (source at 0.45 V) and 0.54 V for the PMOS (bulk at its source), so the pair and a 0.1 V current source already exceed the 1.08 V supply. The class-AB bias loop of such a pair cannot be built at 1.08 V, so we drive the one NMOS pull-down instead.

Bias and modes
--------------

The sink's bias comes from the buffer reference leg, 100 uA from ``pgate``, through the diode ``M_bd`` and the ``nbias`` filter, as before. EN low and BYP high both take ``lna`` low. The follower's gate feed then pulls its gate to vss, ``XMoff_nbias`` pulls ``nbias`` and through R_sg the sink's gate to vss, and the output switch opens. Both devices are off, ``fd`` sits at vdd, and no DC path remains. A BAND change does not touch the stage.

Trial figures
-------------

From ``signoff sim signoff/tyrian_twopath.toml highband lowband`` and ``power`` (no mismatch) on the drawn trial, beside the present design's worst figure from the sign-off run:

==========================  ======  =======  ======  ======  =======  ===============
Figure                      tt      ss_cold  ss_hot  ss_bcs  ff_cold  Present, worst
==========================  ======  =======  ======  ======  =======  ===============
Low band S21 (dB)           14.49   14.32    12.38   12.96   16.45    12.63
High band S21, least (dB)   14.40   14.69    12.58   12.80   15.83    12.08
High band NF, most (dB)     2.77    2.26     3.49    3.52    2.12     3.49
High band S11, worst (dB)   -7.80   -8.05    -7.74   -7.14   -8.06    -7.09
Low band S22, worst (dB)    -13.5   -14.7    -16.7   -15.6   -11.6    -9.0
High band S22, worst (dB)   -13.4   -14.8    -15.4   -14.4   -11.2    -8.5
High band ripple (dB)       4.61    4.74     4.70    4.76    4.60     5.75
==========================  ======  =======  ======  ======  =======  ===============

Power at 1.2 V and tt is 10.37 mW in the low band and 10.46 mW in the high band, against 11.45 and 11.54 mW for the present design.

The high band's NF at ss_bcs is 3.52 dB, over the 3.5 dB of the drawn-cell row, where the patched netlist had given 3.49 dB. The drawn wiring of the new devices costs the difference. Retuning the high band's C_ex trades S11 at 3 GHz against NF at 5 GHz by about 0.25 dB for each 0.05 dB. On the patched netlist 6 by 6 um gave -6.73 and 3.49 dB at ss_bcs, 7 by 7 um gave -7.01 and 3.55 dB, and 8 by 8 um gave -7.33 and 3.63 dB, and a wider follower, a split follower or a narrower cascode stayed on the same line.

On the schematic of the trial, the model's two-tone IIP3 rises to -6.20 dBm at tt and -7.89 dBm at ff_cold, and the transistors' to -6.86 and -8.48 dBm, against -9.19 dBm for the present design at tt. The model's own output P1dB is -5.45 dBm (low band) and -5.98 dBm (high band) at tt.

Large signals
-------------

Patched transients at tt, each level its own run through the 50 ohm source, gain read by a DFT over 21 periods. This is the earlier patched cut with 2.0 mA in the sink and a 20 ohm R_o:

==============================  =====================  ========================
Figure                          Low band, 2.44 GHz     High band, 4.0 GHz
==============================  =====================  ========================
Small-signal gain (dB)          13.27                  18.31
Gain at -25 dBm (dB)                                   17.32
Gain at -22 dBm (dB)                                   16.08
Gain at -20 dBm (dB)            12.64
Gain at -18 dBm (dB)            12.10
Gain at -16 dBm (dB)            11.27
Input P1dB, interpolated (dBm)  -18.6                  -25.0
==============================  =====================  ========================

With the drawn trial's sizes (2.4 mA and 12 ohm) on the patched netlist the same runs gave 14.52 dB of small-signal gain in the low band and 1 dB of compression near -19.3 dBm, and 19.26 dB at 4 GHz with 1 dB near -25.4 dBm. The present design reaches -19.84 and -24.71 dBm at tt in ``make largesignal``, so the stage gains at most 1.2 dB in the low band and nothing in the high band.

At -18 dBm in the low band the drain node swings from 0.48 to 1.30 V while the cascode's source swings from 0.32 to 0.56 V, so the cascode keeps only about 0.16 V at the bottom of the cycle. The drain sits 0.29 V below vdd, mostly the drop of the 46 ohm de-Q rppd at 5.5 mA. The review found that at ss_cold and 1.08 V the stage also clips by itself near -5 dBm of output (the follower's V_ds falls to 0.07 V across R_d, and the sink's to 0.14 V), which limits the input P1dB to about -19 dBm at the high band's least gain and near -23 dBm at its peak. Neither ``p1db_hb`` nor ``blocker_hb`` can be met by the output stage alone. The load must give the drain more headroom, the high band must lose its 4 to 5 dB peak near 3.5 GHz, and the stage needs about 4 dB more output swing at 1.08 V.

Settling
--------

The gates of both devices are AC-coupled, so a large tone shifts their means. With a 1.35 pF C_x and a 2 kohm gate feed of the sink, the low-band gain at -17 dBm moved by 0.18 dB between the windows that start at 6 and 18 ns, which the large-signal benches would refuse (0.02 dB between their two windows). With the sizes above, the gain read over 21 periods from 6, 12 and 18 ns agrees within 0.01 dB at -18 dBm in the low band and moves by 0.04 dB at -22 dBm in the high band. The review places the slow part in the follower's gate and in ``nbias``, not in C_x, which settles through R_sg in under 1 ns.

Survival
--------

The follower's gate is still biased at vdd, so 0 dBm at ff_cold still drives it above the kit's 1.65 V. The review found that any gate swing above 0.33 V crosses the limit, less than the stage needs near its own 1 dB point, so the swing must be limited before the follower.

Status
------

The drawn trial passes DRC and LVS and ``signoff run signoff/lna_core.toml`` (low-band S21 of the core 12.38 dB at ss_hot), but it misses ``nf_hb_drawn`` at ss_bcs, and the review's findings 47 to 56 in ``doc/design_review.rst`` leave the P1dB, blocker and survival rows out of reach with this stage alone. The class-A follower therefore stays in the product, and the rows of the output stage are not added yet. ``doc/failures.rst`` records the attempts. The next cut starts from the drain's headroom and the high band's peak, with the stage's own swing budget at 1.08 V written first.
