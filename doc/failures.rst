Design failures
===============

Each failure met while designing, with its cause and fix. Figures are from ``signoff sim`` of the band benches at the corner named, on the schematic.

Low-band NF of 4.8 dB in the first cut
--------------------------------------

The first cut drew each input device as one instance (200 um in 80 fingers, ``rfmode=1``). At tt the low band gave 9.2 dB of S21 and 4.8 dB of NF, and the input device alone took 1.0 of F - 1.

- Cause: the kit's RF model adds a fixed gate resistance ``rgo = 40`` ohm per instance, whatever the width or finger count. The gate impedance of one instance read 41 ohm real at 2.4 GHz with ``rfmode=1`` and 0.5 ohm without it, for 190 to 300 um and 20 to 80 fingers. That resistance sits in series with the 50 ohm source.
- Fix: each input device is ten RF cells in parallel, each with its own gate feed, as it will be drawn. NF fell to 3.2 dB and S21 rose to 10.9 dB at tt before any retuning.

Narrow fingers cost noise and gain
----------------------------------

With one instance, 160 fingers of 1.25 um gave 5.3 dB of NF against 4.1 dB for 20 fingers of 10 um.

- Cause: the model's bulk and well resistances scale with fingers over width, and their noise reaches the output through the junctions.
- Fix: fingers of 8 to 9 um (four per RF cell), inside the model's 10 um range.

High-band S11 of -4.1 dB at 3 GHz
---------------------------------

The high band with the planned 140 um device and 2.3 nH gate coil was matched near 5 GHz and reached only -4.1 dB at 3 GHz at tt.

- Cause: too little Cgs for a match that must span 3 to 5 GHz, so Cex had to be large and the loop Q stayed high at the low edge.
- Fix: a 360 um device with a small Cex (6 um square), a 2.6 nH gate coil and a 0.45 nH source coil. S11 is now -8.8 dB or better at every corner.

Damping resistor noise at the buffer gate
-----------------------------------------

A 100 ohm series rppd at the buffer gate took 0.19 of F - 1 at 2.4 GHz, because its noise adds straight to the signal at the follower's gate.

- Fix: 33 ohm. The ring-down rows still show the ringing falling by more than three decades within 5 ns at every corner.

Band switch on-resistance at ss_hot
-----------------------------------

The 100 um switch took 0.23 of F - 1 in the low band at ss_hot, where its gate sees only 1.08 V at 85 C.

- Fix: 150 um in 20 fingers. Low-band NF at ss_hot fell from 3.33 to 3.07 dB and high-band NF from 4.06 to 3.79 dB. The extra junction capacitance moved the high-band S11 at 3 GHz from -9.7 to -8.8 dB at ss_hot, and the high-band match was checked again over Cex, Lg and Ls with no better point found.

Path current mismatch above the plan's 2%
-----------------------------------------

Over the 16 mismatch samples of the power row, the input device current has a sigma of 4.2% in the low band and 6.2% in the high band with one-finger path diodes.

- Attempt 1: two-finger path diodes (ratio 1:20) and 1 um PMOS legs. Sigma became 4.5% in both bands, at 0.14 mA more bias current.
- Attempt 2 (outside CI, not kept): a four times larger reference and master diode, which cut the high-band sigma to 3.6% but would halve the buffer current source ratio.
- With 16 samples at ss_cold the high-band path fell to 4.14 mA, under the 4.4 mA floor of its own row, which was sampled only at tt. Both mirror rows now carry 16 samples at every corner.
- Cause, from the kit's mismatch model: every instance draws its own length with a 2 nm sigma, whatever its area, and its threshold with 3.9 mV um over the root of its area. At 0.13 um a 2 nm change moves the current about 1.2%. The path diode (2.1 um2) then carries about 3% from its threshold alone, and the 2 um2 reference and master diodes about 2% each.
- Attempt 3 (kept): reference and master diodes of 16 um by 2 um, PMOS legs at 2 um, the buffer source on its own copy leg, and each path diode as two repeated one-finger instances. Sigma fell to 3.6 to 4% at tt and ss_cold (``signoff sim ... power --samples 16``), and the copy ratio was trimmed so that the 80 samples of the five corners span 4.57 to 6.36 mA.
- Status: open against the plan's budget, which is no limit of the specification. What remains is mostly the path diode's own threshold, which only a larger diode, and so more copy-leg current, would reduce. The mirror and power rows hold.

Low-band IIP3 after the NF and mirror repairs
---------------------------------------------

A two-tone transient at ss_cold (2.40 and 2.42 GHz, -40 dBm a tone) read -9.77 dBm on the first cut and -10.48 dBm after the wider low-band switch and the mirror repair had raised the gain.

- Cause: the output intercept stayed near +3 dBm while the gain rose. Probes at ss_cold showed a worse ratio of fundamental to third-order product at ``drain`` (53 dB) than in the load current (60 dB), so the buffer side adds its own products, and 17% more follower current bought 0.8 dB.
- Tried and not kept: a 240 um low-band device with a larger Cex. It bought IIP3 only by losing as much gain, and S21 at ss_bcs fell to 10.0 dB.
- Fix: a 200 um follower at 3.3 mA, a 17 um low-band Cex and a 5.2 nH gate coil. The same scratch two-tone read -8.97 dBm at ss_cold. ``make iip3`` on the schematic now gives -8.71 dBm at ss_cold and -7.19 dBm at tt. The follower current was paid for by running the master leg at 50 uA and trimming the copy ratio, and the power row reads 11.54 mW in its worst sample on the extracted core.

Low-band IIP3 on the drawn cells
--------------------------------

The row ``iip3_lb`` was judged on the model alone, and the two-tone transient ran outside the sign-off on the schematic at tt and ss_cold. Held on the drawn cells at every corner (row ``iip3_lb_drawn``, ``signoff sim signoff/tyrian_twopath.toml twotone_lb`` on commit 46cb123 with that bench added), the macro read -9.87 dBm at tt, -10.55 at ss_cold, -9.11 at ss_hot, -9.72 at ss_bcs and -11.02 at ff_cold, with the products rising 3.03 to 3.09 dB per dB from -40 to -30 dBm. The model read -8.49 to -8.98 dBm and passed.

- Cause, from probes of the same transient at inner nodes: everything ahead of the follower gave -3.8, -3.0 and -5.9 dBm at ``buf_in`` (tt, ss_cold, ff_cold), and the class-A follower took 5 to 6 dB more. The front end's products came from the cascode, which kept only about 0.45 V from drain to source at tt and ff_cold, because its gate sat at vdd and the drain 0.29 V below it. On the schematic, lifting the drain by 0.3 V (an ideal source in series with the load coil, a diagnosis only) moved the front end's intercept at the follower's gate by 4 dB at every corner, and a gate 0.1 V below vdd by 2.1 dB at tt and 2.6 dB at ff_cold but -1.5 dB at ss_cold, where the input device's own 0.29 V then limits. The model held only the input device, the follower and its source, so it missed the cascode.
- Tried on the schematic's two tones at tt, ss_cold and ff_cold (base -9.19, -9.78 and -10.27 dBm), and not kept:

  - a 300 um follower: -8.49, -9.39 and -9.81 dBm, but on the drawn netlist with the fingers added the high band's least S21 fell from 12.08 to 10.14 dB at ss_hot, and a 0.85 nH ``L_peak`` did not restore it;
  - 4.0 mA in the follower: -8.32, -8.75 and -9.39 dBm, for 0.84 mW against the power row's 0.08 mW of margin;
  - a 0.35 um current source with its reference diode, and 240 or 280 um low-band input devices with Cex restoring the match: within 0.15 dB of the base;
  - a 60 or 80 um cascode, whose larger Vgs gives the cascode more headroom: at most 0.7 dB, bought with 0.3 to 1.1 dB of S21 and 0.13 to 0.28 dB of NF at ss_hot;
  - a 0.18 or 0.25 um cascode: -9.68 and -10.01 dBm at tt, since the longer devices' lower threshold lifts ``casc``;
  - a 31 or 23 ohm de-Q rppd: up to 1.3 dB, but the load moves the high band, whose rows kept less than 0.1 dB at ss_hot and ss_bcs;
  - the stack below on both bands: on the patched drawn netlist the high band's NF reached 3.508 dB and its S11 -6.99 dB at ss_bcs, because at ss the stack cannot pull the gate fully to vdd. Fed from the low-band rail instead of vdd, the stack back-fed the low-band copy leg in the high band.

- Fix: in the low band the cascode gate takes ``vcas`` from a stack in the bias block, a 0.6 um replica of the cascode on a 12 um diode near threshold, which puts ``casc`` near 0.35 V at tt and 0.40 V at ff_cold. In the high band a switch on ``sel_lb`` opens the stack and the gate rests at vdd. The low-band Cex grows from 17 to 20 um, with a 4.5 nH gate coil and a 0.48 nH source coil, which takes about 1 dB of low-band gain. The drawn cells now read -8.35, -9.28, -7.85, -8.59 and -9.07 dBm (``signoff sim signoff/tyrian_twopath.toml twotone_lb model lowband highband`` at the five corners), low-band NF at ss_hot rose from 3.02 to 3.35 dB, and the high band is unchanged within 0.02 dB.
- Still missed outside the sign-off corners: -10.13 dBm at ss with 1.08 V, -40 C and bcs passives (``signoff sim bench/crossings.toml twotone_lb``), where the bcs passives add 0.8 dB of gain in front of the follower. A 40 ohm tuning rppd gave -9.93 dBm there at 0.43 dB less low-band rejection, and it was not taken. The case is listed in ``signoff/pending``.

Model IIP3 above the drawn cells
--------------------------------

With the circuit mended, the model's Volterra sum still read 0.2 to 1.9 dB above the drawn cells' two tones.

- Attempt 1: the cascode, the band switch, the tuning switch and the output switch join the sum, each swept about its own operating point, with the cascode's gate bias taken from the operating point. The model then came within 0.2 dB of the schematic's two tones at tt, ss_cold and ff_cold.
- Attempt 2: the intercept is referred to the input through the drawn cells' gain to ``buf_in``, which the model bench reads on the drawn cells, since every nonlinear device sits behind it. This took 0.20 to 0.36 dB of the gap.
- Attempt 3, not kept: every device's terminal capacitances as polynomials of its terminal voltages. Each gave +9 dBm or more alone, and the sum rose by 0.05 to 0.12 dB, away from the drawn cells. Removing the drawn wiring of the buffer's nodes moved the drawn cells by only 0.13 to 0.16 dB, so no one net holds the rest.
- Result: the drawn cells read 0.00 to 0.50 dB below the referred intercept at the five corners, the drawn layout's own difference from the schematic. The model subtracts a wiring allowance of 0.6 dB, and the datasheet prints its figure beside the drawn cells'.

Transient benches on the extracted core
---------------------------------------

The extracted core holds one device per finger (364 devices, the RF cells on the kit's non-quasi-static model) and 293 capacitors. A 20 ns transient of the function bench took 2072 time points and 38.5 s, about 18 ms a point, 70% of it in device evaluation. At the 10 ps step cap the function bench ran over 14 CPU minutes a corner, and the power bench's 2 us transient would have cost about 45 s for each of its 80 samples.

- Fix: the power bench takes each mode from an operating point, which agreed with the transient within 0.03% at tt, and keeps a short transient for the disabled current. The function bench sends its tones in bursts that start 6 ns before each gain window, and lets the truncation-error test set the step, up to 1 ns between bursts.

High band on the extracted core
-------------------------------

The first sign-off of the extracted core met every row, but the high band had lost much of its margin: S21 at 5 GHz fell from 11.7 to 9.0 dB at ss_hot, NF at 5 GHz rose from 3.81 to 4.30 dB, and S11 at 3 GHz was -7.45 dB at ss_bcs. One ff_cold sample of ``mirror_hb`` read 6.605 mA against 6.6 mA.

- Cause: the extraction puts 106 fF between ``casc`` and ``src_lb`` and 119 fF between ``casc`` and ``src_hb``, mostly between the generator's full-length drain and source stripes of the 40 fingers, and 48 to 64 fF across each band switch. A smaller load coil did not help, so the loss is at the input device and not in the load.
- Fix: the high-band coils outside the core were retuned on the extracted core, to a 3.0 nH gate coil and a 0.3 nH source coil. At ss_hot S21 is back to 9.54 dB and S11 to -8.46 dB, with NF at 4.30 dB. The master PMOS diode grew by 2.4% to lower every copy leg.
- Cause of the remaining NF: the noise table of ``make noise`` gave the idle low-band path 0.102 of F - 1 at 5 GHz at ss_hot, against 0.005 on the schematic. Most of it was the noise of that path's gate coil (0.069) and gate clamp (0.023), reached through the 64 fF between ``rfin`` and ``sw_lb`` across the open low-band switch. Nearly all of that capacitance lay inside the switch, whose 21 drain and source stripes alternate between ``rfin`` and ``sw_lb``. The generator's full-length Via1 and Metal2 stripes gave about half of it and the Metal1 over the contacts most of the rest. The Metal3 straps and Metal4 plates of the two nets add little, and narrower straps saved only 1 fF.
- Fix: each stripe of both switches takes Via1 and Metal2 only under its own strap. The generator draws the contact Metal1 contact-wide (``metal_surround 0``), and the script widens it again under the vias and at the contact ends, where the Metal1 endcap needs it. The capacitance across the low-band switch fell from 64.0 to 26.5 fF and across the high-band switch from 48.0 to 20.2 fF, of which the shorter Via1 stripes alone took them to 33.9 and 25.7 fF. ``rfin`` to vss fell from 11.2 to 10.0 fF, and ``sw_lb`` and ``sw_hb`` to vss stayed at 16.4 and 11.2 fF. What remains is mostly the side capacitance of the contact Metal1 between the fingers, which the device needs, so the drawn switches cannot go much lower.
- Result: ``make noise`` now gives the idle path 0.021 at 5 GHz, and high-band NF at ss_hot fell from 4.30 to 3.86 dB. ``signoff run signoff/lna_core.toml`` ends in SIGNOFF PASS. The table compares ``signoff sim signoff/tyrian_twopath.toml lowband highband --corner ss_hot,ss_bcs,ff_cold`` before and after the fix.

  =================================  ===============  ===============  ===============
  Figure                             ss_hot           ss_bcs           ff_cold
  =================================  ===============  ===============  ===============
  S21 at 2.4 GHz (dB)                11.88 to 11.92   11.75 to 11.80   14.57 to 14.63
  NF at 2.4 GHz (dB)                 2.97 to 2.96     2.97 to 2.94     1.68 to 1.66
  S11 worst, low band (dB)           -11.6 to -11.8   -10.7 to -11.0   -11.7 to -12.0
  S21 least, high band (dB)          9.54 to 9.83     9.65 to 9.85     11.99 to 12.22
  NF greatest, high band (dB)        4.30 to 3.86     4.25 to 3.90     2.57 to 2.29
  S11 worst, high band (dB)          -8.5 to -8.8     -8.3 to -8.6     -9.8 to -10.2
  K least to 30 GHz, low band        14.4 to 15.5     14.4 to 15.5     10.2 to 10.7
  K least to 30 GHz, high band       12.8 to 13.2     12.8 to 13.1     9.1 to 9.3
  =================================  ===============  ===============  ===============

- Status: high-band NF now keeps 0.60 dB from its limit at ss_bcs, the worst of the three corners run. The input cells keep the generator's full-length stripes, with 106 and 119 fF between ``casc`` and the sources, and the high-band coils were tuned with that capacitance in place.

Model IIP3 from the gate voltage alone
--------------------------------------

The first model took the input device's second- and third-order coefficients from a DC sweep of its gate voltage with the drain held, the follower's from a two-tone run of the buffer driven from an ideal source, and cascaded the two. It read -6.35 dBm at tt and -7.73 dBm at ss_cold, against -7.19 and -8.71 dBm from ``make iip3``, so within 1 dB but for the wrong reason. Probing the two-tone transient at tt put the intercept at ``buf_in`` near -1 dBm, where that model's input stage read +10 dBm, and its buffer made up the difference.

- Cause: the drain of the input device swings about twice its gate-source voltage, in quadrature, because the shared node carries the idle device and the cascode's source. With the drain held by an ideal source the same input stage read +4.2 dBm in a probe run, and +0.5 dBm with 33 ohm at the drain. The drain-voltage terms of the device current were missing.
- Fix: every nonlinear device (the input device, the follower and its current source) is swept in gate, drain and source voltage about its bias, and a Volterra analysis of the whole small-signal network carries their second- and third-order currents. The buffer is built from its pieces so that the follower's terminal voltages are known. The model now reads -6.97 dBm at tt and -8.38 dBm at ss_cold. A sweep of plus and minus 60 mV in place of 40 mV read 0.2 dB lower, so the coefficients are taken over the smaller box.
- Open at the time: at ``buf_in`` the model read about 4 dB less third-order product than the transient, so the agreement at ``rfout`` was compensation. The missing device was the cascode (Model IIP3 above the drawn cells, below).

Drawn wiring in the model
-------------------------

We tried adding the wiring capacitors of the extracted core (1.9 pF over 290 capacitors) to the model, each between the model's nodes or to AC ground. The high band came close to the extracted core at tt (least S21 10.77 dB against 10.96 dB), but the low-band NF moved 0.22 dB away from the transistors (2.49 dB against 2.28 dB).

- Cause: the schematic devices, from which the model takes its blocks, carry the kit's estimated overlap and fringe capacitance (``pre_layout=1``), and the extraction draws the same fringes as wiring, so they count twice. The schematic devices with ``pre_layout=0`` and the wiring together missed the low band by 0.9 dB of S21.
- Fix: none. The model describes the schematic blocks, and the datasheet draws its curves beside both the schematic and the extracted core. Its rows are judged at 2.4 GHz, where at tt the schematic and the extracted core differ by 0.45 dB of S21 and 0.08 dB of NF, and the model lies between them.

Signed off on fingers that were not drawn
-----------------------------------------

Magic's extraction writes every transistor finger by finger, and signoff gives each finger of an RF cell ``rfmode=1``. The kit's RF model adds its fixed gate resistance to every instance and lengthens a device of fewer than three fingers, so an input device of ten 4-finger cells simulated as 40 one-finger devices. The operating point at tt gave about 326 fF and 2.1 ohm for the fingers against 242 fF and 4.8 ohm for the cells as drawn. The high-band coils had been tuned on the larger capacitance.

- Fix: ``make netlist`` runs ``signoff extract`` and ``layout/merge_fingers.py``, which merges the fingers of each row back into its drawn cells (the schematic's ``ng`` and width per cell, the diffusion areas and perimeters summed per net, every wiring capacitor kept). Both configurations name that netlist as ``extracted``, so every row simulates the cells as drawn.
- Result: on the same layout the high band at ss_bcs went from 9.85 to 10.43 dB of least S21, 3.90 to 3.78 dB of greatest NF and -8.6 to -7.47 dB of worst S11 (``signoff sim signoff/tyrian_twopath.toml lowband highband --corner tt,ss_cold,ss_hot,ss_bcs,ff_cold``), so the S11 margin had been an artefact of the fingers.

High band lost to the drawn core
--------------------------------

On the netlist of the drawn cells the high band kept 10.43 dB of least S21 and 3.78 dB of greatest NF at ss_bcs, against 13.96 dB of S21 at 5 GHz on the schematic at ss_hot. We removed or scaled single capacitances and devices in copies of that netlist and ran the band decks on them at all five corners, outside signoff. At ss_bcs, against the 10.43 dB:

======================================================================  ==============
Change in the copy                                                      S21 at ss_bcs
======================================================================  ==============
Follower gate to vss halved (46.7 fF)                                   +0.71 dB
Drain to cascode gate removed (10.6 fF)                                 +0.42 dB
``casc`` to both sources halved (106 and 119 fF)                        +0.33 dB
All of the above, with the gates' and follower source's wiring halved   +1.59 dB
Then the cascode gate capacitor from 0.6 to 1.35 pF (30 um square)      +2.58 dB
Then 2.4 pF (40 um square)                                              +3.01 dB
======================================================================  ==============

- Cause: besides the wiring, the cascode gate was held by only 0.6 pF, 53 ohm at 5 GHz. The gate then moves with the cascode's own source and drain currents, and the drain's coupling to it feeds back.
- Fix in the layout: a 2.2 pF gate capacitor (25 um by 60 um) below the cascode, fed from the lower gate bar, with the drain taken up to TopMetal1 along the whole strap and out clear of the gate. The input cells take Via1 only under each stripe's own strap, as the band switches already did, which took ``casc`` to the two sources from 225 to 95 fF. The follower is 20 fingers of 10 um instead of 80 of 2.5 um, which took its gate from 46.7 to 22.3 fF to vss.
- Result: on the redrawn cells with the old coils the high band read 13.60 dB of least S21 and 3.43 dB of greatest NF at ss_bcs, but its S11 at 3 GHz fell to -5.98 dB, outside the specification's -7 dB, because the input now sees less Miller capacitance. The next note retunes it.

High-band S11 against NF
------------------------

With more gain, the 3 to 5 GHz match became the limit: S11 is worst at 3 GHz and NF at 5 GHz, and every move that helped one hurt the other. Each attempt was run at all five corners on copies of the netlist of the drawn cells, outside signoff. The figures are the worst over the corners.

- Attempt 1, the gate and source coils (3.0 to 3.9 nH and 0.2 to 0.4 nH): S11 from -5.5 to -8.3 dB, with NF from 3.36 to 3.90 dB. S11 of -7 dB came only with NF of 3.60 dB or more. A smaller load coil (3 to 4 nH) and a larger L_peak raised NF at 5 GHz.
- Attempt 2, a smaller high-band device (0.6 and 0.75 of its width, Cex 6 to 11 um, gate coil up to 5 nH): NF down to 3.29 dB, but the higher Q of the input loop narrowed the match, and S11 stayed between -4.1 and -7.9 dB.
- Attempt 3, the band switches: the high-band switch at 200 um and the low-band one at 150 um, in place of 150 and 200 um, with a 3.6 nH gate coil and a 0.25 nH source coil. The high-band switch's Ron counts at 5 GHz, and the low-band match has room for the junction capacitance on ``rfin``. This gave -7.28 dB and 3.46 dB on the copy, and was kept.
- Result, on the redrawn core (``signoff sim signoff/tyrian_twopath.toml lowband highband --corner tt,ss_cold,ss_hot,ss_bcs,ff_cold``): least S21 13.17 dB at ss_hot, greatest NF 3.45 dB and worst S11 -7.33 dB at ss_bcs. The low-band gate coil went from 5.2 to 5.4 nH, which brought low-band S11 to -10.39 dB.
- Status: the -10 dB stretch of S11 in the high band is out of reach in this topology. The best that keeps NF at 3.5 dB or less is -7.33 dB. One series-resonant loop of Lg and Cgs + Cex, with Re(Zin) set by gm Ls over that capacitance, cannot hold -10 dB over an octave without a lower Q, and a lower Q means a larger capacitance and less gain and NF margin at 5 GHz. The reference paper's wideband match (section 2.2 of "A Multimode CMOS Low Noise Amplifier Using Wideband Matching") is the same single loop.

Low-band NF stretch
-------------------

The stretch of 2.8 dB at 2.4 GHz is missed at ss_hot and ss_bcs. Three attempts on copies of the netlist of the drawn cells, outside signoff, worst over five corners:

- Attempt 1, the low-band coils (gate 5.0 to 6.0 nH, source 0.25 to 0.5 nH): NF from 2.96 to 3.06 dB.
- Attempt 2, the low-band switch back at 200 um: NF 2.89 dB, but high-band NF 3.51 dB and S11 -7.15 dB.
- Attempt 3, a 300 um low-band switch: NF 2.79 dB, but high-band S11 -6.80 dB, which fails the specification's -7 dB, and high-band NF 3.94 dB.
- Status: out of reach while the high band keeps its rows. The best figure that keeps every row is 3.01 dB at ss_bcs. The low-band switch's Ron sets it at 85 C, and its junction capacitance on ``rfin`` is what the high-band match cannot absorb.

Current density of the drawn core
---------------------------------

``layout/density.py`` computes, for each DC path above 0.5 mA, the largest current that the drawn metal and cuts can carry within the kit's figures, as a maximum flow through the shapes of the path's net, and compares it with the current of an operating point at each corner. On the core as signed off before, five paths were over at tt (``signoff sim signoff/tyrian_twopath.toml density --corner tt``):

- the cascode drain left through a 0.38 um neck of Metal3 at the de-Q resistor (7.2 times over);
- the follower drain left on a 0.5 um Metal3 line through two Via3 cuts (4.7 times over);
- the current source's source reached the vss rail on one 1.08 um Metal3 strap through six Via2 cuts (1.7 times);
- the de-Q rppd's nine Via2 cuts on the load side (1.5 times) and its 4.3 um body (1.06 times).

- Fix: the de-Q rppd is 9 um by 1.34 um (the same 46 ohm), so its one row of 26 contacts at each end carries 7.8 mA, with Metal3 plates over 4 um wide at both ends. The cascode drain runs on TopMetal1. The follower drain meets a 3 um vdd riser on its full strap through 27 Via3 cuts. The current source's source strap is doubled on Metal4 and Metal5, the vss rail is 2.2 um wide, and the vss port sits on the edge ring beside the buffer, since the buffer's is the one large current to vss.
- Result: no path over at any corner. The datasheet gives the table of ff_cold, where the currents are highest.

Mirror tails at 64 samples
--------------------------

With 64 samples the low-band path reached 4.430 mA at ss_cold on the schematic, 2.5 to 2.9 sigma above the 4.4 mA floor of its row, while the 16 samples of CI reached only 4.611 mA. On the netlist of the drawn cells the 16 samples of the sign-off fell to 4.403 mA (``signoff run signoff/tyrian_twopath.toml`` before the repair), because ten merged cells average fewer per-instance length errors than forty fingers.

- Cause: the path diode's own mismatch, two one-finger instances at 1:20 that each draw their own 2 nm length error and a threshold error of 3.9 mV um over the root of their area. Switching mismatch on one device group at a time (128 seeds, outside the sign-off) gave the path diodes 3.0 to 3.6% and every other group 1% or less. A wider spread seen on the per-finger extraction than on the schematic was sampling error: over 256 seeds the two agreed within 4%.
- Fix: four repeated path-diode fingers at 1:10 of the input device, drawn as one more cell of the input row, so each copy leg carries twice its former current. The PMOS master and copy legs are equal 4 um by 1 um units in a common-centroid array (2, 4, 22 and 22 units), the reference diode and NMOS master equal 4 um by 2 um units in one common-centroid row, with dummies at the ends. The rail switches grew to 44 um to keep the master's current density, and the replica cascodes were resized to 7.2 and 6.5 um to trim the drift from ss_cold to ff_cold.
- Result: ``make mirror`` gives every mean at least 3.78 sigma inside both limits (high band at ff_cold), and the 16 samples of the sign-off span 4.62 to 6.19 mA. Power at tt over 16 samples rose from 11.58 to 11.74 mW at worst, against 12 mW.
- Status: the sign-off's power row now has 0.26 mW of margin, and 11.93 mW at the ff_wcs crossing at 1.2 V.

Function bench passed with BAND stuck low
-----------------------------------------

With BAND held at 0 V, the earlier function bench gave a lesser gain of 10.8 dB at ss_hot and passed, because each path amplifies the other band's tone by about 12 dB. Its settling check then compared the idle device's 11 nA leakage with itself. The same bench took its final current from the 10 ns before the next edge. At ss_cold that span read 4.720 mA against a settled 4.749 mA, so the low-band window opened 1.75% from the settled current and not at the 1.14% printed.

- Cause: the bench judged the gain and a relative settling error only, and its reference was still moving.
- Fix: in every window the selected input device must carry at least 4.4 mA and the idle one less than 1 uA, and the settled current of a mode is taken 360 ns after a BAND change into it. The bench now also powers up from 0 V and changes BAND from high to low.
- Check: a copy of the deck with ``Vband`` held at 0 V was run once at ss_hot on the current schematic, outside CI, with ``signoff sim --schematic`` of a scratch configuration. The high-band window read 10.10 dB of gain, which the 8 dB row alone would pass, and the post step exited with 1 and printed:

  ``function: rise: the hb input device carries 1.222e-05 mA, under 4.4 mA; rise: the idle lb input device carries 4928 uA, not under 1 uA; rise: the hb input device is 2.08% from its settled current when the window opens``

Slow turn-off after EN falls
----------------------------

A receiver that duty-cycles the LNA expects it off well within a microsecond. The function bench read 1490 uA 100 ns after EN fell at tt and 142 uA after 1 us, against 104 uA with EN held low. The supply came within 1 uA of the EN-low level only 10 to 20 us after the edge.

- Cause: EN low pulled down only the reference diode. The master PMOS gate ``pgate`` rose only through its own diode, and ``vb_lb``, ``vb_hb`` and ``nbias`` discharged only through their diode-connected mirror devices. Those enter weak inversion, so the mirrored currents fell roughly as 1/t.
- Fix: a PMOS of 4 um by 0.13 um lifts ``pgate`` to vdd while EN is low, and NMOS switches of 2 um by 0.13 um on ``en_b`` pull ``vb_lb``, ``vb_hb`` and ``nbias`` to vss. The input device's gate then empties through its 4.3 kohm feed, which sets the turn-off time. A pull-down on ``bref`` as well moved the schematic's supply by 0.04 uA at most 100 ns after the edge, so it was left out. On the schematic, switches half as wide read at most 0.1 uA higher there.
- Layout: the three NMOS switches sit in the bias block's NMOS row, each with its own substrate ring strapped to the vss rail. The PMOS sits beside the low-band rail switch, with its drain and gate lines crossing the copy legs on Metal4. The drain of the ``nbias`` switch runs down to the filter on Metal4, 10 um from the ``bref`` riser, because coupling between the two lines would bypass the 26 kohm filter resistor. ``signoff run signoff/lna_core.toml`` ends in SIGNOFF PASS, and our own measurement still gives 5.44 um for LU.b and no wide-spacing violation.
- Result: the table compares ``signoff sim signoff/tyrian_twopath.toml function --corner tt,ss_cold,ss_hot,ss_bcs,ff_cold`` on the extracted core before and after the fix, with the EN-low current of the ``power`` bench. With EN high the path currents of the ``power`` bench moved by at most 15 nA and the buffer and bias current by at most 34 nA.

  ======================================  ===============  ===============  ===============  ===============  ===============
  Figure                                  tt               ss_cold          ss_hot           ss_bcs           ff_cold
  ======================================  ===============  ===============  ===============  ===============  ===============
  Supply, 100 ns after EN falls (uA)      1490 to 100.4    1599 to 100.2    1617 to 100.6    1070 to 100.6    1282 to 100.2
  Supply, 1 us after EN falls (uA)        142.0 to 100.1   123.1 to 100.0   146.5 to 100.2   142.5 to 100.3   135.4 to 100.1
  Supply, EN held low (uA)                103.7 to 100.1   100.0 to 100.0   111.5 to 100.2   111.5 to 100.2   100.7 to 100.1
  Least gain (dB)                         13.33 to 13.33   13.18 to 13.13   11.80 to 11.78   11.78 to 11.78   14.60 to 14.60
  Settling error, enable window (%)       0.02 to 0.01     0.70 to 0.86     0.06 to 0.08     0.03 to 0.03     0.04 to 0.04
  Settling error, worst window (%)        0.03 to 0.03     1.13 to 1.12     0.11 to 0.11     0.05 to 0.05     0.05 to 0.05
  ======================================  ===============  ===============  ===============  ===============  ===============

- Status: the enable window at ss_cold opens 0.16 points further from its settled current, because ``pgate`` now starts from vdd when EN rises. It stays well inside the 2% bound.

Bypass S22 with the buffer on ``rfout``
---------------------------------------

The first plan of the bypass joined its pad to ``rfout`` beside the buffer's output capacitors. Its review emulated that plan on the netlist of the drawn cells with the pad added at the top level, and read S22 at 5 GHz of -9.57 dB at tt and -9.01 dB at ss_hot, against the -10 dB of the bypass row, at every corner.

- Cause: ``rfout`` saw 0.35 to 0.37 pF through the 9.8 pF output capacitors, most of it the off follower's source node (its two devices, 0.21 pF on the schematic, and 0.11 pF of drawn wiring) and 63 fF of MIM bottom plate. With 0.4 pF on a resistive 50 ohm port S22 is -10.5 dB at 5 GHz, and no resistive pad reaches -10.8 dB.
- Tried on the schematic: holding the off source node at 1.2 V to shrink its junctions took its capacitance from 206 to 163 fF at tt, not enough.
- Fix: an output switch of 240 um between the output capacitors and ``rfout``, open in bypass. The schematic gives -14.9 dB of bypass S22 at ss_hot and -18.3 dB at ff_cold (``signoff sim`` of the bypass bench). In the LNA modes it costs about 0.6 dB of S21 at ss_bcs with a 160 um switch on the schematic.

Bypass supply current through the master leg
--------------------------------------------

The review of the plan found 155 to 158 uA from the supply in bypass, where the plan expected the 100 uA reference alone.

- Cause: in bypass the ``pgate`` pull-up held the master PMOS off, but the NMOS master, whose gate is the live ``iref``, sank about 55 uA from the pulled-up node.
- Fix: the pull-down on ``iref`` moved from ``en_b`` to ``lna_b``, so the reference diode and the master go down together in bypass. An operating point of the schematic at tt then reads 100.03 uA in bypass in both bands and 100.02 uA with EN low.

LNA survival at 0 dBm
---------------------

Rows survival_lb and survival_hb ask that 0 dBm at the input for 50 ns at ff_cold leaves at most 1.65 V between any two terminals of every sg13_lv device. Before the band-tuned load the drawn cells reached 2.660 V in the low band and 2.616 V in the high band, on the follower's gate against its bulk (``signoff run signoff/tyrian_twopath.toml`` with the bypass drawn); with the tuned load they reach 2.280 V and 2.528 V (the same command on commit 0a52cab).

- Cause: the follower's gate and the cascode's drain both sit at vdd, 1.32 V at ff_cold, so they may swing only 0.33 V above it. At the output P1dB of -5.2 dBm the follower's gate already swings about 0.22 V, and at 0 dBm in the low band the schematic's drain reaches 2.66 V to its bulk at the first cycles, the band switch's gate 1.77 V, and the output switch's gate 1.91 V. A clamp to vdd adds the threshold of a diode at -40 C, about 0.5 V, to 1.32 V, which is already over 1.65 V.
- Each attempt was run on the schematic with the survival bench's low-band run alone (``signoff sim signoff/tyrian_twopath.toml survival --corner ff_cold --schematic``), in a scratch copy. The schematic without a clamp reads 2.817 V, on the follower's gate at the end of the 50 ns.
- Attempt 1, a 20 um PMOS diode from ``drain`` to vdd, its well on ``drain``: 2.549 V, still on the follower's gate. The drain fell from 2.660 to 2.289 V.
- Attempt 2, the same PMOS as a clamp to vss with its gate held 0.26 V below vdd by a divider of rhigh (65 kohm, 20 uA) and a 0.6 pF MIM: 2.600 V on the follower's gate and 2.219 V on the drain. The lower gate took the drain only 0.07 V below attempt 1, and the follower's gate rose more.
- Attempt 3, attempt 1 with a 10 um PMOS diode from the follower's gate to vdd as well: 2.407 V on the follower's gate, in the first 0.4 ns, and 2.297 V on the drain. The band switch's gate (1.769 V) and the output switch's gate (1.899 V) were over 1.65 V in every attempt, and no clamp at ``drain`` reaches them.
- Result: the rows stay open in ``signoff/pending`` with the drawn cells' figures. None of the three clamps was carried onto the drawn cells, and their cost to S21, P1dB and IIP3 was not run, since none met the row. Meeting it needs the follower's gate, the drain and the switch gates biased below vdd, which is the output stage that sources and sinks and a change of the switches' drive.

Band selectivity
----------------

Rows ripple_hb, rejection_lb and rejection_hb ask for a flat high band and a low band that rejects 3.3 to 5 GHz. With the load as first drawn (46 ohm de-Q rppd in series with 4.5 nH) ``signoff run signoff/tyrian_twopath.toml`` read 5.3 dB of ripple, -1.9 dB of high-band rejection and -0.7 dB of low-band rejection at tt. The attempts below ran on an exploration deck of the netlist of the drawn cells with the coils attached, at tt, ss_bcs, ss_hot and ff_cold, unless a run is named.

High-band ripple and rejection:

- Attempt 1, the load coil, the de-Q rppd's length and ``l_peak`` searched together (Nelder-Mead, 150 points): ripple and NF at 5 GHz move against each other, 5.3 dB at 3.48 dB of NF, 3.6 dB at 3.61 dB, and a ripple of 2 dB needs a 3 nH coil and more de-Q, at 3.65 dB or more. Cause: the high-band gate voltage falls 5.6 dB from 3 to 5 GHz, as an inductively degenerated input does at match, while drain over gate is flat within 0.6 dB. A load that rises 5.6 dB must be smaller at 3 to 4 GHz, where the buffer and the de-Q rppd then add more noise, and the smaller load at 3 GHz also lowers the Miller capacitance of the input device, which takes S11 at 3 GHz above -7 dB.
- Attempt 2, attempt 1 with the high-band gate coil, its source coil and its Cex added (250 points), held to NF of 3.47 dB, S11 of -7.15 dB and 12.3 dB of S21: no point met those bounds, and the nearest gave 2.2 dB of ripple at 3.65 dB of NF and 0.5 dB of rejection. With the rejection held at 0.3 dB or more instead, the least NF was 3.59 dB.
- Attempt 3, a series rppd, coil and MIM from ``drain`` to vss, tuned to 3.5 GHz to absorb the peak: at 50 to 100 ohm it flattened the band to 0.3 to 1.1 dB, but took S21 down to 4.7 to 7.7 dB at ss_bcs and NF up to 4.3 to 4.8 dB, since its impedance at 5 GHz is too low to be selective without an impractical coil.
- Result: the load coil is 4.0 nH, where high-band S11 (-7.08 dB) and NF (3.49 dB) still meet their rows at ss_bcs, and the rows stay open in ``signoff/pending``. A flatter high band needs a flatter input network or less capacitance on ``drain`` and ``casc``.

Low-band rejection:

- Attempt 1, a 1.0 pF MIM switched across the load coil by a 32 um switch alone: rejection 6.96 dB at ss_hot in ``signoff sim`` of the low-band bench on the drawn cells, but the model's IIP3 at 2.4 GHz fell to -12.2 dBm at ff_cold (row -10 dBm), since the tank raised the gain at 2.44 GHz by 1.5 to 2.9 dB and the follower limits IIP3 dB for dB.
- Attempt 2, a larger MIM to tune the tank lower, so that 2.44 GHz sits on its upper slope: at 1.3 pF the gain at 2.44 GHz came back to that of the first drawn load, but the tank peaked at 1.8 to 1.95 GHz, 3.5 to 4 dB above the band, and the rejection fell to 5.8 dB at ss_hot.
- Attempt 3, the 1.0 pF MIM with a series rppd to lower the tank's Q: 44 ohm gave IIP3 of -8.89 dBm and 3.76 dB of rejection, and 30 ohm gave IIP3 of -9.40 dBm at ss_cold and 4.81 dB of rejection at ss_hot (``signoff sim`` of the model and the low-band bench at five corners). That is the design, and with the later low-band IIP3 fix the rejection is 4.41 dB.
- Result: the row stays open in ``signoff/pending`` at its best figure. Rejection and IIP3 trade through the tank's gain at 2.44 GHz, and an output stage with more headroom than the class-A follower would let the tank keep its Q.

Output stage that sources and sinks
-----------------------------------

Met while trying a stage to replace the class-A follower (``doc/output_stage.rst``), on a copy of the drawn netlist with the new devices patched in, and then on a drawn trial. None of it is in the product yet.

- Complementary source followers do not fit the supply. At ss_cold and 1 uA per um an operating point gives 0.52 V for the NMOS and 0.54 V for the PMOS, so the pair and its current source exceed 1.08 V. The trial drives one NMOS sink from the follower's sensed drain instead.
- With the 200 um follower on a sensed drain at 1.6 mA, the high band's S21 at 5 GHz fell from 13.7 to 12.9 dB at tt, since the follower's Cgd now sees ``fd`` and its current density fell. A 100 um follower gave 15.5 dB.
- With 26 kohm gate feeds and a 1.35 pF C_x, the low-band gain at -17 dBm moved by 0.18 dB between the windows that start at 6 and 18 ns, because both gates' means drift after a large tone. A 0.49 pF C_x, a 1 kohm sink feed and a 2.9 kohm ``nbias`` feed brought it within 0.01 dB at -18 dBm.
- At 2.0 mA the stage's output resistance fell low enough that S22 reached -7.5 dB (low band) and -6.7 dB (high band) at ff_cold. A 12 to 20 ohm rppd in series mended it, at 0.02 to 0.03 dB of high-band NF at 5 GHz. A narrower output switch instead (36 um) gave 3.51 dB.
- The narrower follower moved the high band's match. At ss_bcs S11 at 3 GHz and NF at 5 GHz traded by about 0.25 dB for each 0.05 dB over the high band's C_ex, the follower's width, a split follower and the cascode's width. A 150 um cascode with a 7.5 um C_ex and a 2.4 mA sink met both on the patched netlist (-7.09 and 3.491 dB), but the drawn trial gave 3.52 dB, over the drawn-cell row.
- The stage did not raise the high band's P1dB (-25.4 dBm at 4 GHz at tt on the patched netlist, against -24.71 dBm), because the cascode keeps only about 0.16 V at the bottom of the drain's swing, and its review found the stage clipping by itself near -5 dBm of output at 1.08 V.
- In the trial's model the planted fault of the buffer's source at half width no longer applies, and halving the sink gave -8.79 dBm of model IIP3 at tt, which ``iip3_lb`` would not catch. The fault needs another form when the stage is taken in.
- Result: the class-A follower stays, and the output stage's rows wait for a cut that starts from the drain's headroom.

Bench faults
------------

- The mode-change bench first read its gains over 12.5 ns windows, and at ss_cold the simulator's own steps left only 880 points in one of them, below the 1000 that the tone reader needs. The windows are now 25 ns.
- The current-density check's operating point failed at ss_hot and ss_bcs once the bypass was drawn, because ngspice printed the kit's rhigh vmax warning and the model's runner fails on any warning. Its deck now sets ``rshunt=1e12``, which moves the branch currents by about 1 pA, and it drives the new ``byp`` pin.
- The planted fault of the buffer's source at half width then gave no value rather than failing: in its faulted copy the model's operating point at ss_hot printed the same warning. Giving the model's decks ``rshunt=1e12`` as well did not mend it. In the next CI run on a clean clone the unfaulted model printed the warning at ss_hot instead, since the shunt only moves Newton's path. Cause: the kit's rhigh and rppd leave the r3_cmc ``vmax`` at its default of 9.9e9 V, so the warning fires on an iterate far from any solution, and the operating points printed beside it were sound (0.79 V on the drain, 1.08 V on the follower's gate at ss_hot). Fix: the model's runner no longer fails on that one warning, which names a junction's voltage against ``vmax``. Every other warning still fails the run, and the model's decks and the current-density check's operating point, which runs through the same runner, are back without the shunt (the current-density figures of all five corners read the same, 0.851 at worst at ff_cold). ``signoff run signoff/tyrian_twopath.toml --only faults`` then saw the faulted model miss iip3_lb at all five corners (-12.85 dBm at ss_cold).
- The blocker curve first read the wanted tone at a -15 dBm blocker too, and in the high band at tt the wanted gain moved by 0.08 dB between the two windows, so the reader refused it. The curve stops at -20 dBm.
- The bypass two-tone first fitted the slope of its third-order products from -10 to 0 dBm a tone, and read 3.36 dB per dB at tt on the schematic, since the 0 dBm level is already past the cubic region (+22.2 dBm read there against +24.0 dBm at -10 and -5 dBm). The slope is now fitted from -10 to -5 dBm, and 0 dBm is printed beside it.

- The survival bench's three 50 ns transients at 2.5 ps took 18.6 minutes alone on the drawn cells with the low band's cascode gate stack (``signoff sim signoff/tyrian_twopath.toml survival --corner ff_cold``), and in a sign-off that shared the machine with other runs they passed the bench's 20-minute limit and gave no value. The limit is now 30 minutes.
- ``setplot noise1`` failed once the band benches ran four ``.ac`` sweeps first, because ngspice numbers its plots across analyses. The decks use ``setplot previous`` after the noise run.
- A ``save`` of two nodes before ``.noise`` left the noise analysis with no data. The band decks save everything, which is small for ``.ac``.

Layout faults
-------------

Met while drawing the core and taking it through ``signoff run signoff/lna_core.toml``.

- M2.b on every device of 0.5 um length or more: with ``conn_gates 1`` the generator's full-length drain and source via stripes end 0.1 um from the gate bar's via pads. Those devices take ``viasrc 80 viadrn 80``.
- M1.e where a Metal1 strap ran along a guard ring: ring and strap count as one wide line, and the gate bar lies 0.185 um inside the ring. The vss band now keeps 0.3 um off the rings and meets them only at spokes between the cells.
- M2.d on the unused gate bar of single-finger devices and on rhigh pads, which the generator draws below 0.144 um2. Both get a Metal2 cover.
- Open nets with a clean DRC: contact areas too small for one cut (a TopVia1 area 0.6 um tall at the gate-source capacitor, Via2 areas 0.16 um tall at the de-Q resistor) were written without cuts, and Magic only left feedback entries. The script now deletes its GDS when any feedback entry stands after writing.
- LVS: the two switch-feed risers shared one x and shorted band to band_b, a 0.45 um gap split casc between the rows' plate and the cascode's, and the gate clamps' rings reached vss only through the substrate. Each was mended in metal.
- M2.c1 and M1.c1 on the band switches' own Via1 stripes: a Via1 area as long as its Metal2 left no Metal2 endcap, and contact-wide Metal1 left the contacts at the ends of the 7.5 um fingers without a Metal1 endcap. Via1 now stops 0.05 um inside its Metal2, and both contact ends keep the generator's 0.26 um of Metal1.
- A Tcl procedure named ``switch`` in the script replaced Tcl's own command and broke the kit's generators.
- The PMOS generator drew the 4.125 um fingers of the buffer copy leg 4.13 um wide, with no message, and half of 4.125 um is off the 5 nm grid. The script asks for 4.13 um, so its own straps follow the drawn width. The schematic now gives the leg the drawn 33.04 um.
