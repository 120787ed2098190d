Design review
=============

The plan was reviewed before design by reviewers who had no part in it and read only the specification and the plan. Each finding below is a failing case that they worked through by hand, with its fix and the test or run that now covers it. A second review of the plan and the specification added findings 10 and 11. Every status figure in this document is that of the drawn cells in the last run of ``signoff run signoff/tyrian_twopath.toml``, made at five corners with the low band's cascode gate stack drawn, unless another run is named. In that run the survival bench passed its 20-minute limit while other runs shared the machine, so the survival figures come from ``signoff sim signoff/tyrian_twopath.toml survival --corner ff_cold`` of the same netlist. With them every row is met but the two LNA survival rows and the three selectivity rows, which stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 1
     - A resistor's own ``temp`` does not set its noise temperature in ngspice, so at 85 C the 50 ohm source stayed hot and NF read 0.6 dB off.
     - high
     - Source and load are noiseless in ``.noise`` and F = 1 + N_added / (4 k T0 Rs) is computed in ``measure``.
     - Test of a matched 3 dB pad at 290 K (3.01 dB) and at 85 C (3.49 dB).
     - passes
   * - 2
     - High-band gain at 5 GHz was budgeted as if the input loop were resonant, and came out 6.6 to 7.7 dB at ss_hot.
     - high
     - Gain budgeted per frequency with the real loop. L_load resonates near 4.5 GHz with a 45 ohm de-Q rppd.
     - Rows s21_lb and s21_hb at every corner.
     - met, 11.36 dB (low band) and 12.07 dB (high band), both at ss_hot
   * - 3
     - The NF budget held at tt only and left out the load, buffer and hot switch, so NF at ss_hot reached 3.6 dB at 2.4 GHz.
     - high
     - Every share budgeted at ss_hot. Device noise taken from ``.noise`` of the sized cells.
     - Rows nf_lb and nf_hb at every corner, and the noise table of the datasheet.
     - met, 3.35 and 3.42 dB at ss_hot, and 3.22 and 3.48 dB at ss_bcs; the worst are 3.35 dB at ss_hot (low band) and 3.48 dB at ss_bcs (high band)
   * - 4
     - A mode change at ss_cold left the gate 20 to 60 mV short in a 0.3 us window.
     - high
     - C_blk of 5 pF and a 4.3 kohm rhigh feed. The function bench powers up from 0 V and changes BAND both ways. It waits 300 ns after EN and 260 ns after each BAND edge, and fails unless the selected input device carries at least 4.4 mA within 2% of its settled value and the idle one less than 1 uA.
     - Row function at every corner.
     - met, 0.87% at ss_cold
   * - 5
     - Switch junctions and the idle path were left out of the high-band match, so S11 at 3 GHz fell to -6.2 dB at ff_cold.
     - high
     - Both paths and both switches are always simulated together. The switch is sized on Ron and capacitance at once.
     - Rows s11_hb, nf_hb and s21_hb.
     - met, -8.2 dB at ff_cold and -7.1 dB at ss_bcs, the worst corner
   * - 6
     - The path diode ran at Vds = Vgs, so DIBL took about 20% of the path current at ss_cold.
     - medium
     - A replica cascode with its gate at vdd sits above each path diode. The buffer source is long-channel.
     - Branch currents of the power bench at every corner, and rows mirror_lb and mirror_hb.
     - met, 4.64 to 6.36 mA over 16 samples at each corner
   * - 7
     - The rail switch of a copy leg sat inside the mirror and cost about 15% at ss_cold.
     - medium
     - An always-on copy of the rail switch in the master leg, at the same current density.
     - Branch currents at ss_cold and ff_cold.
     - met
   * - 8
     - The buffer gate loop has about zero loss near 16 GHz at ff_cold, and K to 10 GHz would not show it.
     - medium
     - A 33 ohm damping rppd at the buffer gate.
     - Rows k30_lb and k30_hb over 0.1 to 30 GHz, and the ring-down rows.
     - met
   * - 9
     - An IIP3 model of the input device alone reads -5 dBm where the LNA lands near -8.5 dBm.
     - medium
     - The model carries the second- and third-order currents of the input device, the follower and its current source through the whole network.
     - Row iip3_lb and the two-tone transient.
     - met, the model reads -9.50 dBm at ss_cold, its worst corner, and the drawn cells' two tones -9.28 dBm there (row iip3_lb_drawn), both with the low band's cascode gate stack
   * - 10
     - An oscillation near 16 GHz at the buffer gate passes every row, because K stops at 10 GHz, the 30 GHz sweep was only printed, and ``.ac`` linearises an unstable circuit.
     - high
     - A ring-down bench kicks both ports in each mode with 2 ps steps, and the ringing at ``rfout`` and ``buf_in`` must fall to 1% within 5 ns. K over 0.1 to 30 GHz gates at 1.
     - Rows ring_lb, ring_hb, k30_lb and k30_hb at every corner.
     - met, ratio at most 2.9e-4, at ss_hot
   * - 11
     - The extracted core is simulated but held to no limit, so wiring that costs 1.5 dB of low-band gain would ship.
     - high
     - lowband, highband, power and function run on the extracted core with its coils at all four corners, against the same limits.
     - Every row of ``signoff/tyrian_twopath.toml`` simulates the extracted core.
     - met

One fix offered for finding 2 was not taken. Giving each path its own cascode would halve the capacitance on the shared node, but the specification calls for one shared cascode. The cascode is kept at 120 um instead, about a third of either input device.

For finding 10 we also ran the ring-down bench once at ff_cold with the damping rppd widened to about 1.5 ohm, outside CI. The ringing still fell to 5e-5 within 5 ns, so in the schematic the damping is margin rather than a cure.

Review of the first cut
-----------------------

The landed first cut was reviewed as a designer would at ss_cold, ss_hot and the crossings, by running its benches and probe decks. No small-signal row failed at an allowed condition, but one row passed for a wrong reason, four margins were thin and two devices broke the kit's rules. Each was mended on the schematic before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 12
     - The function row passed at ss_hot with BAND held low (10.8 dB), because each path amplifies the other band's tone by about 12 dB and the settling check compared the idle device's leakage with itself.
     - high
     - In every window the selected input device must carry at least 4.4 mA and the idle one less than 1 uA.
     - The stuck-BAND case, run once at ss_hot and recorded in the design failures as failing. Row function.
     - met. The stuck run failed as it should
   * - 13
     - Settling was judged against a reference that was still moving (1.75% at ss_cold, not the 1.14% printed), and no bench powered up from 0 V or changed BAND from high to low.
     - medium
     - The settled value is taken 360 ns after a change into the same mode. The bench powers up from 0 V and changes BAND both ways, and the window after power-up opens 300 ns after EN.
     - Row function at every corner.
     - met, 0.87% at ss_cold at worst
   * - 14
     - The two-tone IIP3 at ss_cold was -9.77 dBm at -40 dBm a tone and -10.19 dBm at -30 dBm, and fell to -10.48 dBm once the NF repair raised the gain.
     - medium
     - A 200 um follower at 3.3 mA, a 17 um low-band Cex and a 5.2 nH gate coil, paid for by a 50 uA master leg.
     - ``make iip3`` at tt and ss_cold, recorded in the datasheet. Row iip3_lb from the model.
     - met, the drawn cells' two tones read -8.35 dBm at tt and -9.28 dBm at ss_cold, and the model -8.75 and -9.50 dBm, both with the low band's cascode gate stack
   * - 15
     - Low-band NF was 3.16 dB at ss_bcs and 3.12 dB over mismatch at ss_hot, before any layout.
     - medium
     - A 200 um low-band switch and a 17 ohm damping rppd, which took 0.17 dB off at ss_bcs. The IIP3 repair gave back 0.07 dB.
     - Row nf_lb at five corners on the extracted core.
     - met, 3.35 dB at ss_hot, 0.15 dB inside the limit
   * - 16
     - With 16 samples at ss_cold the high-band path current fell to 4.14 mA, under the 4.4 mA floor of its row, which was sampled only at tt.
     - medium
     - Larger reference and master diodes, 2 um PMOS legs, the buffer source on its own leg, repeated path diode instances and a trimmed copy ratio.
     - Rows mirror_lb and mirror_hb with 16 samples at every corner.
     - met, 4.64 to 6.36 mA. Over the 16 samples of each corner sigma is 2.2 to 2.9% of the mean, above the plan's 2%
   * - 17
     - The de-Q rppd was 0.45 um long (Rppd.e asks 0.5 um) and C_out one MIM of 6400 um2 (MIM.g allows 5625 um2).
     - medium
     - The rppd is 4.3 um by 0.5 um with the same resistance, and C_out two MIMs of 57 um by 57 um.
     - DRC and LVS of the drawn core.
     - met, ``signoff run signoff/lna_core.toml`` passes
   * - 18
     - ``make crossings`` ended in error, judging the power row at 1.32 V, outside its condition, while the datasheet said every row held there.
     - low
     - ss_bcs, now a corner, left the crossings, and at the 1.32 V crossing the power bench runs at 1.2 V.
     - ``make crossings``.
     - met. A first run with mismatch samples judged the power row at ff_wcs (12.01 mW in one sample), so the crossings now run each bench once without samples
   * - 19
     - The open list was not on the CI log.
     - low
     - ``.ci/run`` prints ``signoff/pending`` when it ends, whatever the outcome.
     - The CI log.
     - met

Review of the drawn core
------------------------

The signed-off macro was reviewed by reading the layout script and the extracted netlist, by removing single capacitances from that netlist and rerunning the high-band bench, by a netlist of the drawn cells at ss_bcs, by the kit's current-density figures and by a new user's run from a fresh clone. No row of the specification failed as signed off. Status is that of ``signoff run`` of both configurations on the netlist of the drawn cells, at five corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 20
     - The extracted netlist simulated each RF input device as 40 one-finger instances, about 326 fF and 2.1 ohm at tt, where the layout draws ten 4-finger cells of about 242 fF and 4.8 ohm. The high-band coils were tuned on the larger capacitance. On the drawn cells at ss_bcs high-band S11 was -7.47 dB, 0.47 dB inside its limit.
     - high
     - ``layout/merge_fingers.py``, run by ``make netlist`` after ``signoff extract``, merges the fingers back into the drawn cells, and both configurations sign off on its netlist. The high band was retuned on it.
     - Every row of both configurations at five corners. Tests of the merge: device count and width against the schematic, capacitance against Magic's, fingers in either orientation, other devices unchanged, and missing, empty or garbled input.
     - met
   * - 21
     - From schematic to extracted the high band lost 3.6 dB of S21 at 5 GHz at tt. The follower gate's 46.7 fF to vss cost 1.46 dB, the drain plate over the cascode gate 0.40 dB and ``casc`` to the sources 0.42 and 0.19 dB.
     - medium
     - A follower of 20 fingers of 10 um, the cascode drain on TopMetal1 clear of the gate, Via1 only under each stripe's own strap in the input cells, and a 2.2 pF cascode gate capacitor in place of 0.6 pF. The band switches traded widths and the high-band gate coils were retuned. The datasheet tabulates each RF node's wiring against the schematic's former estimate.
     - Rows s21_hb and nf_hb, and the project rows s21_hb_drawn (at least 12 dB) and nf_hb_drawn (at most 3.5 dB), at five corners.
     - met, least S21 12.07 dB at ss_hot and greatest NF 3.48 dB at ss_bcs, against 9.83 and 3.90 dB before
   * - 22
     - The follower's 3.3 mA left its drain on a 0.5 um Metal3 line through two Via3 cuts, and the de-Q rppd carried 5.5 to 6.4 mA in a 4.3 um body with 10 Via1 and 9 Via2 cuts at each end. Our own check later found the cascode drain's 0.38 um Metal3 neck and the current source's one Metal3 strap to vss as well.
     - high
     - Every path above 0.5 mA was sized to the figures of the SG13G2 Process Specification (sections 2.8 and 2.15) at ff_cold, where its current is highest, with arrays of cuts at each change of layer. The de-Q rppd is 9 um by 1.34 um at the same resistance.
     - ``layout/density.py``, a maximum flow through each path's drawn shapes against the current of each corner's operating point, with its tests. Project row density_over at five corners.
     - met, utilisation at most 0.880 (at ff_cold)
   * - 23
     - The bias mirror was matched by placement alone: a path diode at the row's end 17 um from its input device's centroid, the PMOS copy legs 34 and 92 um from their master, finger widths of 4.2, 4.0 and 4.13 um, and no common centroid or dummy. The kit's mismatch has no gradient, so no simulation shows it.
     - medium
     - The reference diode and NMOS master are equal units in one row about a common centroid, and the PMOS master and copy legs equal units in a two-row array in which each unit pairs with one of the same device in the mirrored column, with dummies at the ends of both. Each path diode is one more 4-finger cell of its input row at the row's pitch, at its left end.
     - The layout plot, DRC and LVS of ``signoff run signoff/lna_core.toml``, and rows mirror_lb and mirror_hb with 16 samples. No simulation covers a gradient.
     - met in the drawing. The path diode sits at the row's end, 17 um from the row's centroid. Centring it would move five cells, the gate comb and the plates
   * - 24
     - A new user's ``make`` in a fresh clone stopped at once, because ``all`` did not build the GDS, and then for want of scipy, because the README gave no install command and the Python packages were not pinned.
     - medium
     - ``make`` and ``make check`` install the pinned packages that are missing, build the GDS and the netlist of the drawn cells, and stop with a message that names a missing tool. The README gives the two commands first under its set-up heading.
     - A fresh clone with an empty HOME runs ``make`` and ``.ci/run``, which calls ``make check``.
     - met
   * - 25
     - With 64 samples the low-band mirror reached 4.430 mA at ss_cold on the schematic, 2.5 to 2.9 sigma above its 4.4 mA floor, and the 16 samples of CI reached only 4.611 mA. The extracted spread was 10 to 25% wider than the schematic's, for a reason not found.
     - medium
     - The path diode, whose own mismatch set most of the spread, is four repeated fingers at 1:10. The wider extracted spread was sampling error: over 256 seeds at ss_cold the per-finger extraction and the schematic agreed within 4%.
     - ``make mirror``, 64 samples at ss_cold and ff_cold on the drawn cells, recorded in the datasheet. Rows mirror_lb and mirror_hb with 16 samples at every corner.
     - met, every mean at least 3.58 sigma inside both limits (``make mirror`` with the bypass drawn)

Large signals
-------------

The macro's behaviour with large signals was measured on the schematic at tt and ss_cold, with some checks on the extracted core, by transients through the 50 ohm source (each level its own run of 110 ns, each tone read by a DFT over whole periods). Nothing in CI measured it before the bypass work.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 26
     - Both bands compress at about -5.3 dBm of output, where the follower runs out of current on the negative half-cycle (3.3 mA into 50 ohm). Input P1dB is -17.1 dBm in the low band and -20.8 dBm in the high band at tt, and the cascode is next, at 0.19 to 0.23 V across it at P1dB.
     - medium
     - An output stage that sources and sinks the swing, which is later work. Until then the P1dB of each LNA mode is printed at every corner.
     - Benches ``p1db_lb`` and ``p1db_hb`` at every corner on the drawn cells, run by ``make largesignal`` outside the sign-off and printed in the datasheet. No row yet.
     - printed, not met: -19.41 dBm (low band, ss_cold) and -25.76 dBm (high band, the least of 3.3, 4.0 and 5.0 GHz, ss_cold), ``make largesignal`` with the low band's cascode gate stack
   * - 27
     - The high-band mode gives a 2.44 GHz tone 13.9 dB of gain against 16.2 dB at 3.5 GHz, so a -20 dBm 2.44 GHz blocker costs a 3.5 GHz wanted tone 1.25 dB. The low-band mode with a 5.5 GHz blocker loses 0.15 dB.
     - medium
     - More rejection of 2.4 GHz in the high-band path and more output headroom, which are later work. The blocker loss of each LNA mode is printed at every corner.
     - Benches ``blocker_lb`` and ``blocker_hb`` at every corner on the drawn cells, run by ``make largesignal`` outside the sign-off and printed in the datasheet with the loss from -40 to -20 dBm of blocker. No row yet.
     - printed: 3.57 dB (high band) at ss_cold, not met; the low band 0.429 dB at ss_cold with a blocker near 3.5 GHz, and 0.055 dB with one near 5.5 GHz, ``make largesignal`` with the low band's cascode gate stack
   * - 28
     - 0 dBm at the input in the low band puts 1.42 V across the cascode, the drain node at 2.17 V and the follower gate at 2.48 V at tt. The kit's process specification, section 2.1, allows 1.65 V, and no row asked what the macro survives.
     - medium
     - A survival bench: 0 dBm for 50 ns in each mode at ff_cold, with the largest voltage between any two terminals of every sg13_lv device.
     - Bench ``survival`` and rows survival_lb, survival_hb and survival_byp at ff_cold.
     - survival_byp met, 1.568 V at ff_cold; survival_lb (2.280 V) and survival_hb (2.528 V) open in ``signoff/pending``
   * - 29
     - With 64 samples the low-band mirror reaches 4.430 mA at ss_cold on the schematic, 2.5 to 2.9 sigma above its 4.4 mA floor.
     - medium
     - Covered by finding 25.
     - ``make mirror``, rows mirror_lb and mirror_hb.
     - met
   * - 30
     - EN low still sinks the 100 uA reference to vss through the pull-down on ``iref``, so the disabled macro draws the reference.
     - low
     - Stated in the datasheet's pin table. The reference flows in bypass too.
     - The function bench's disabled current and the bypass supply row.
     - stated

Review of the bypass plan
-------------------------

The bypass plan (``doc/bypass.rst``) was reviewed before the circuit was drawn by one reviewer who had no part in it and read only the requirements and the plan. The reviewer emulated the plan on the netlist of the drawn cells, with the pad added at the top level and the decode driven from sources, and worked each case at the corners named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 31
     - Bypass S22 at 5 GHz is -9.57 dB at tt and -9.01 dB at ss_hot, a miss of the -10 dB row at every corner. ``rfout`` carries 0.35 to 0.37 pF in bypass through the buffer's output capacitors, and no resistive pad reaches -10 dB with it.
     - high
     - An output switch between the output capacitors and ``rfout``, open in bypass.
     - Row byp_s22 at every corner on the drawn cells.
     - met, -13.2 dB worst, at ss_hot
   * - 32
     - The pad's devices spend 0.14 dB of the high-band S11 margin at ss_bcs (-7.357 to -7.214 dB), leaving 0.21 dB, and 30 fF more of pad wiring on ``rfin`` would fail s11_hb and nf_hb_drawn.
     - high
     - The input pad switch is drawn at the ``rfin`` port. A high-band match with 1 dB of margin for a real pin belongs to the later work on pad capacitance.
     - Rows s11_hb and nf_hb_drawn at every corner on the drawn cells with the drawn pad.
     - met, s11_hb -7.1 dB and nf_hb_drawn 3.48 dB, both at ss_bcs
   * - 33
     - In bypass at ff_cold with 0 dBm the input pad switch's gate reaches 1.570 V to its bulk, as the gate rides on its channel above vdd. At 0 dBm a tone of a two-tone test it reaches 1.820 V.
     - medium
     - The two-tone bench of the bypass keeps its tones at 0 dBm or less, and the datasheet states the peak input.
     - Row survival_byp at ff_cold.
     - met, 1.568 V at ff_cold
   * - 34
     - In bypass the ``pgate`` pull-up fed the NMOS master, whose gate ``iref`` was still live, and the supply drew 155 to 158 uA rather than 100 uA.
     - low
     - The pull-down on ``iref`` follows ``lna_b``, so the master goes down with the LNA.
     - Row byp_supply at every corner.
     - met, 100.0 uA at every corner
   * - 35
     - The plan's loss of 4.8 dB at tt disagreed with its own Ron and shunt (5.5 dB), and it left ss_bcs out. Over 2.3 to 5 GHz the first pad ran from -5.5 to -7.7 dB.
     - low
     - Budget corrected, and the model takes Ron and the shunt from block simulations at each corner.
     - Rows byp_s21_min, byp_s21_max and model_bypass.
     - met, -6.86 to -4.88 dB over the corners; model within 0.200 dB, at ss_hot
   * - 36
     - In bypass ``rfout`` has about 90 ohm to vss at DC, where the README called it DC-blocked, so a load biased at 0.6 V would draw about 4.3 mA.
     - low
     - Stated in the pin table: the load must be AC-coupled or sit at 0 V, as at ``rfin``.
     - The pin table of the README and the datasheet.
     - stated
   * - 37
     - The plan's time constants were low: the cascode gate rhigh is 13.3 kohm at tt and 19.2 kohm at ss_cold, not 10.9 kohm, and the follower gate's 38 kohm at ss_cold gives 51 ns, not 35 ns. Leaving bypass still reached 0.5 dB of the final gain in 258 to 268 ns at ss_cold.
     - low
     - Numbers corrected in the plan.
     - Row mode_settle at every corner.
     - met, 0.117 dB worst, at ff_cold

These cases held in the review: the LNA modes' NF with the pad (2.991 dB at ss_bcs in the low band, 3.455 dB in the high band), bypass K of at least 1.82 and \|delta\| of at most 0.37, 0.013 to 0.09 dB of compression at 0 dBm, a two-tone IIP3 of +20.2 dBm at ss_cold and +25.3 dBm at ff_cold, and the decode in every state. The reviewer did not check the pad as drawn, the control gates as transistors, mismatch, IIP3 at the hot corners, or the LNA modes' large signals.

The statuses above are the figures of ``signoff run signoff/tyrian_twopath.toml`` on the drawn pad, which ended with the spec check OPEN (38 of 43 items, the two LNA survival rows and the three selectivity rows listed). A slip in the pad's wiring, the output pad switch's gate fed from ``lna`` rather than ``byp_on``, is planted as the fault ``bypass_output_feed_on_lna``, which the row byp_s21_min catches.

Review of the band-tuned load
-----------------------------

The plan of the band-tuned load (``doc/tuned_load.rst``) was reviewed before the circuit was drawn by one reviewer who had no part in it and read only the requirements and the plan. The reviewer added the plan's branch (a 28 um square MIM, a 40 um switch, two rhigh) outside the netlist of the drawn cells, with the switch gate driven from a source, and worked each case at the corners named. Findings 44 to 46 are those of the review of the drawn cells that the tuned load answers. Status is that of ``signoff run signoff/tyrian_twopath.toml`` on the drawn tuned load.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 38
     - With the plan's 4.0 nH coil and branch, high-band S11 was -6.99 dB at ss_bcs, over the specification's -7 dB, and NF 3.49 dB. Ripple stayed at 4.5 to 4.6 dB and the high band's rejection at -0.1 to -1.2 dB. A sweep of the load coil from 2.4 to 4.5 nH reached 2 dB of ripple only at 3 nH or less, where NF was 3.53 to 3.70 dB.
     - high
     - The coil is held by the existing rows: 4.0 nH with the smaller branch below, and ripple_hb and rejection_hb stand open in ``signoff/pending`` with three recorded attempts.
     - Rows s11_hb, nf_hb_drawn, s21_hb_drawn, ripple_hb and rejection_hb at every corner.
     - S11 met, -7.10 dB at ss_bcs, NF met, 3.48 dB at ss_bcs; ripple 5.80 dB at ss_bcs and rejection -2.11 dB at ss_cold, open
   * - 39
     - The tank peaked at 2.00 to 2.10 GHz, 3.3 dB above 2.44 GHz at ss_hot, and the plan's claim of 1 dB of IIP3 was wrong: the gain at 2.44 GHz moved by -0.3 to +2.0 dB over the corners, and centring the tank would have cost IIP3 up to 2.8 dB.
     - high
     - A 30 ohm rppd in series with the MIM lowers the tank's Q, which brings the gain at 2.44 GHz back to within 0.9 dB of the first drawn load and the tank's peak to 0.8 dB above the band. The model holds the branch.
     - Rows iip3_lb and rejection_lb at every corner.
     - IIP3 met, -9.50 dBm (model) and -9.28 dBm (drawn cells) at ss_cold; rejection 4.41 dB at ss_hot, open
   * - 40
     - The open branch had no capacitance budget. Every fF on ``load`` costs the high band about 0.016 dB of its least S21, and the first drawn branch left 12.20 dB at ss_hot against the 12 dB row.
     - medium
     - The switch is 32 um rather than 40 um, and the TopMetal2 line from the MIM to ``load`` keeps 5 um from the bypass pad's line, which had added 6 fF. The model reads 16 to 17 fF of open branch.
     - Row s21_hb_drawn at every corner.
     - met, 12.07 dB at ss_hot
   * - 41
     - At 0 dBm in the high band the open switch's drain swung from -0.98 to +1.47 V at ff_cold, its junction conducted (2.8 mA at onset) and shifted ``tn`` up by 0.48 V for about 31 ns.
     - medium
     - The switch stays under the kit's 1.65 V. It is in the survival bench's device list, and its margin goes into the budget of the output stage that will mend the follower's gate.
     - Rows survival_lb and survival_hb at ff_cold.
     - 1.44 V on the switch at ff_cold in both LNA modes; the rows stay open on the follower's gate, 2.28 V and 2.53 V
   * - 42
     - The model's cascode stage held only the de-Q rppd and the load coil, and IIP3 and the model's NF come from the model.
     - medium
     - The model simulates the branch as a block piece in each band and puts its series C and R on ``load``. It prints its S21 beside the drawn cells' at 2.44, 3.5 and 5 GHz in each mode.
     - Rows iip3_lb and model_nf at every corner, and the model table of the datasheet.
     - model_nf met, 0.037 dB at ss_bcs
   * - 43
     - The plan gave two figures for the open branch, left tt and ss_cold out of its tables, and a comment in the schematic named 4.2 nH for a 4.0 nH coil.
     - low
     - The note now gives the built branch, with the run of each figure.
     - The note.
     - mended
   * - 44
     - The bias copy legs carry 0.574 mA at ff_cold, but the current-density check left them out, and nine of their paths were over the kit's figures (one Via2 or Via3 cut, 0.32 um of Metal1 to vss).
     - high
     - Every leg above 0.5 mA is a path of the check at the current of its largest mismatch sample, every change of layer on those legs has two cuts, and the path diodes' sources strap to the vss band on Metal3.
     - Row density_over with the legs listed, and a test case in which a one-cut leg at 0.57 mA is over.
     - met, 0 paths over, the worst at 0.880 of its limit at ff_cold
   * - 45
     - Neither mode selected its band: the high band rippled by 5.0 dB over 3.3 to 5.0 GHz at tt and gave a 2.44 GHz tone more gain than 5 GHz, and the low band gave 3.0 to 3.3 GHz more gain than 2.44 GHz.
     - high
     - The band-tuned load of findings 38 to 43.
     - Rows ripple_hb, rejection_lb and rejection_hb at every corner, and the gain of both modes from 1 to 8 GHz in the datasheet.
     - rejection_lb 4.41 dB at ss_hot; ripple_hb 5.80 dB at ss_bcs and rejection_hb -2.11 dB at ss_cold; all three open
   * - 46
     - An integrator did not find the coils' values, Q and ports, S22, a typical column, or any abstract view in the README, and ``make`` printed signoff's table without IIP3, power or currents.
     - low
     - The README prints the coils from the netlist (``doc/coil_table.py``) and gains a typical column, ``make`` prints the README's rows at tt, and the band benches print S22 over each band and write ``full.s2p`` from 1 to 8 GHz. LEF, a symbol and a black-box Verilog module are not built yet.
     - A test that the README's coil table is the script's output, the typical printer's tests, a fresh clone's ``make``, and a test that reads ``full.s2p`` back.
     - coils, typical column and Touchstone done; the other views not built

These cases held in the review: Ron of 15.5, 21.4 and 12.5 ohm for the 40 um switch at tt, ss_hot and ff_cold, the low band's existing rows (S21 at least 12.45 dB, NF at most 3.07 dB, S11 at most -12.1 dB), K at least 12.0 to 30 GHz, a BAND change at ss_cold (the switch gate settles in about 5 ns, ``tn`` moves 29 mV, and the gain 1 us and 1.4 us after the edge differs by 0.001 dB), bypass and EN low unchanged, ringing at most 1.4e-4, and no DC in the branch. The reviewer did not check the drawn branch, the model, or mismatch.

Review of the output-stage plan
-------------------------------

The plan of an output stage that sources and sinks (``doc/output_stage.rst``) was reviewed before any of it was drawn by one reviewer who had no part in it and read only the requirements and the plan. The reviewer worked the high band's P1dB at ss_cold and 1.08 V, S22 at ff_cold and ss_hot, the stage's share of NF at 5 GHz, 0 dBm at ff_cold, bypass and EN low, with decks of the stage alone on the kit's devices and an ideal drive at the follower's gate.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 47
     - At ss_cold and 1.08 V the proposed stage clips by itself near -5 dBm of output at 2.44 to 5 GHz: the follower's V_ds falls to 0.07 V across R_d and the sink's to 0.14 V, below its V_dsat. That limits the input P1dB to about -19 dBm at the high band's least gain and near -23 dBm at its peak, and to about -17 dBm in the low band, before the drain's own limit.
     - high
     - A swing budget at 1.08 V before the next cut, aiming at -1 dBm of the stage's output P1dB at ss_cold, with less series resistance, a sense element without DC drop or a sink of lower V_dsat, and a flatter high band near 3.5 GHz.
     - Rows p1db_lb and p1db_hb at every corner, with the stage's output P1dB printed beside the model's.
     - open; the trial was not taken into the product
   * - 48
     - The plan's large-signal table held placeholders, its runs were at tt only, and its drain-limit arithmetic did not close (-17 dBm plus 5 dB of drain gain is -22 dBm, not -25 dBm). At ss_cold the drain idles 0.12 V lower.
     - medium
     - The table now holds the patched runs at tt and names the cut that made them. Runs at ss_cold come with the next cut.
     - The large-signal benches at tt and ss_cold at 2.44, 3.3, 4.0 and 5.0 GHz.
     - mended in the note for tt; ss_cold open
   * - 49
     - With the stage alone, a 2.4 GHz blocker at -8.1 dBm of output costs a 3.6 GHz tone 0.51 dB at ss_cold, so a high-band gain above about 11 dB at 2.44 GHz breaks blocker_hb. A window that is not whole for both tones moved the small tone by 2.6 dB.
     - medium
     - The high band's gain at 2.44 GHz is printed as its rejection, and the blocker bench keeps windows of whole periods of both tones (3.5 and 2.45 GHz).
     - Row blocker_hb at every corner.
     - open
   * - 50
     - The plan named C_x as the slow node, but C_x settles through R_sg in under 1 ns. The follower's gate and nbias are slow, and the drift left inside the bench's windows is 0.03 to 0.04 dB, over its 0.02 dB.
     - medium
     - The note names the slow nodes. The next cut settles both well before 6 ns or far beyond the windows.
     - The large-signal benches' own two-window check at every level, at tt and ss_cold.
     - open
   * - 51
     - 0 dBm at ff_cold still drives the follower's gate to 2.06 to 2.24 V against its bulk. Any gate swing above 0.33 V crosses 1.65 V, which is less than the stage needs near its own 1 dB point, and lowering the gate bias removes the downswing.
     - high
     - The swing is limited before the follower, at the drain or the input, decided together with finding 47.
     - Rows survival_lb and survival_hb.
     - open, both rows in signoff/pending
   * - 52
     - The high band's S11 at 3 GHz and NF at 5 GHz at ss_bcs had no common point in the plan's sweep, and the stage itself adds about 0.15 dB of NF at 5 GHz (R_o about 31 ohm of its 100 to 111 ohm of noise resistance).
     - high
     - The trial widened the cascode to 150 um and set C_ex to 7.5 um, which met both on the patched netlist (-7.09 dB and 3.491 dB) but gave 3.52 dB on the drawn cells.
     - Rows s11_hb and nf_hb_drawn at every corner on the drawn cells.
     - open; 3.52 dB at ss_bcs on the drawn trial
   * - 53
     - The loop-gain formula overstated the sense path (1.36 measured with the output open and 0.83 into 50 ohm at tt, against g_m,s R_d of 1.83), and the stage's own output resistance is 18 to 24 ohm, not 10 to 15 ohm.
     - low
     - The note gives the measured figures.
     - The S22 of both band benches at every corner.
     - mended in the note
   * - 54
     - The local loop is stable into 50 ohm (loop gain 0.62 to 0.98), but the plan gave no K run, and the gate side needs the damping rppd to keep the output's real part positive near 13 to 20 GHz.
     - low
     - K to 30 GHz of both bands on the drawn trial.
     - Rows k30_lb and k30_hb.
     - met on the drawn trial at tt and ss_cold, K at least 82 in the low band and 14.4 in the high band to 30 GHz; the other corners' K was not read
   * - 55
     - R_d's mean current rises to 2.2 mA near compression at tt and 2.5 mA under the survival drive (4.8 mA peak), and the plan gave no widths for the fd, bs and sink-source straps.
     - low
     - R_d is 5 um wide, the fd tab and the vdd pad are 1.5 um of Metal3, and every path of the stage joins layout/density.py with the stage.
     - Row density_over with the stage's paths.
     - open until the stage is taken in
   * - 56
     - Bypass and EN low were argued but not run, and with the stage and the switch off, bs, bo and out_lna float.
     - low
     - A defined level for out_lna in the off modes, and the bypass rows run with the stage.
     - The bypass rows and the function bench's disabled current at every corner.
     - open until the stage is taken in

These cases held in the review: S22 of -20 to -23 dB for the stage with R_o and a 5 ohm switch at every corner, the local loop's phase margin above 90 degrees, the sink's terminal voltages within 0.98 V at 0 dBm, and no DC path with EN low. The reviewer did not check the drawn cells, mismatch or the model.

Review of the cascode gate bias
-------------------------------

The low band's IIP3 fix (a cascode gate from a replica stack in the low band and a larger low-band Cex, ``doc/failures.rst``) was reviewed on the schematic by one reviewer who had no part in it and read only the requirements and the plan, before the core was drawn. The reviewer ran the operating points at the five corners and eight supply and temperature crossings, the two-tone probe, 16 mismatch samples, the function, modes and ring-down benches at the corners named, and a copy of the model with its pieces biased from ``vcas``. Finding 57 is the fault that the fix answers. Status is that of ``signoff run signoff/tyrian_twopath.toml`` on the drawn fix.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - 57
     - On the drawn cells IIP3 missed -10 dBm at ss_cold (-10.55) and ff_cold (-11.02), while the model passed.
     - high
     - Low-band cascode gate stack, 20 um Cex, cascode and switches in the model.
     - Row iip3_lb_drawn.
     - met, -9.28 dBm at ss_cold
   * - 58
     - The layout held neither the stack nor the 20 um Cex, so every drawn row read "not an extraction of this cell".
     - high
     - Both drawn, ``vcas`` on its own Metal3 track.
     - ``signoff run signoff/lna_core.toml``.
     - SIGNOFF PASS
   * - 59
     - The swapped gate coils, refreshed for the 4.5 nH coil, left low-band S11 at -9.51 dB at worst (ss_bcs, schematic), so the fault no longer fails s11_lb. NF fails, 3.73 dB at ss_hot.
     - high
     - A second entry plants the same patch against nf_lb. The s11_lb entry stays, listed open.
     - The faults check.
     - swapped_gate_coils_nf caught, swapped_gate_coils open
   * - 60
     - The model biased the cascode's pieces with the gate at vdd and did not sweep the cascode, so it could neither see the fix nor catch its loss.
     - high
     - The model takes the gate from the operating point and sweeps the cascode and the three switches.
     - The model bench at every corner, beside row iip3_lb_drawn.
     - done
   * - 61
     - The noise-contributor map had no group for the replica cascode on ``vcas``, and the README's coil table still gave the old coils.
     - medium
     - ``vcas`` is a bias net and the gate feed maps to it. The table was printed again.
     - pytest.
     - passes
   * - 62
     - The PMOS unit runs in triode, so at ss_hot ``vcas`` sits 57 mV below vdd and ``casc`` at 0.281 V against 0.328 V. NF at ss_hot rose from 3.340 to 3.405 dB on the schematic against the Cex change alone.
     - low
     - Taken, and the comment says so.
     - Row nf_lb at every corner.
     - met, 3.35 dB at ss_hot
   * - 63
     - The open list's reason for rejection_lb still gave 4.81 dB.
     - low
     - Reworded from the run of the drawn fix.
     - ``signoff/pending``.
     - open, 4.41 dB at ss_hot

These cases held in the review: the input device keeps at least 78 mV over its saturation voltage and the cascode at least 0.26 V at every corner and crossing, ``casc`` moves by 3 to 10 mV (one sigma) over 16 mismatch samples, the low-band current stays within 4.64 to 5.92 mA at tt, ss_cold, ss_hot and ff_cold, the high band's figures at ss_bcs move by at most 0.013 dB, the stack leaks 12 to 63 pA in the high band, ``vcas`` is near 0 V with the LNA off and the supply draws 100 uA, and the cascode gate settles within 0.8 mV by the function bench's window. The reviewer did not check the drawn cells, the large-signal benches or the stack's own noise.
