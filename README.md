# tyrian-twopath

tyrian-twopath is a dual-band receive LNA hard macro in IHP SG13G2 on 1.2 V sg13_lv devices. One RF pin serves 2.4 GHz WLAN and Bluetooth and the 3.3 to 5.0 GHz 5G NR bands. BAND selects one of two inductively degenerated common-source paths through sg13_lv series switches, each path matched for noise and input in its own band. Both drains share one common-gate cascode with a de-Q'd load, and a source follower, AC-coupled from vdd, drives 50 ohm. The band pin also tunes the load: in the low band an sg13_lv switch puts a 1.0 pF MIM with a 30 ohm rppd from `load` to vss, across the load coil, so the load resonates near 2.1 GHz and 3.3 to 5 GHz falls off; in the high band the switch is open (`doc/tuned_load.rst`). In the low band the cascode's gate also comes from a replica stack in the bias block rather than from vdd, which holds its source near 0.35 V at tt and gives the cascode the rest of the drain's headroom, because the cascode near 0.45 V set most of the front end's third-order products.

```
            +-- sw_lb --[Lg_lb]-- C_blk --+-- M_lb (10 RF cells) --+
rfin -------+                            Cex                       |
            +-- sw_hb --[Lg_hb]-- C_blk --+-- M_hb (10 RF cells) --+-- M_cas --+-- rppd --+--[L_load]-- vdd
                           (sources to [Ls_lb], [Ls_hb])                      |          |
                                                                              |   load: C_tune -- rppd -- M_tune (on in the low band) -- vss
                                                     drain --[L_peak]-- buf_in -- rppd -- C_c -- M_buf -- C_out -- rfout
 iref, en, band --> bias: reference diode, switched PMOS copy legs, cascoded path diodes, cascode gate stack, rhigh feeds, gate clamps
```

Coils in brackets are lumped models (an L with a fixed series R for Q = 10) outside the core. Everything else is a kit device: sg13_lv_nmos and sg13_lv_pmos, cap_cmim, rppd and rhigh.

## Pins

| Pin | Direction | Description |
|---|---|---|
| `rfin` | input | RF input, 50 ohm source, 0 V DC |
| `rfout` | output | RF output into 50 ohm. DC-blocked in the LNA modes, and about 100 ohm to vss through the pad in bypass, so the load must be AC-coupled or sit at 0 V |
| `band` | input | 0 selects the 2.4 GHz path, 1 the 3 to 5 GHz path |
| `en` | input | 1 enables the macro, 0 turns every bias and switch off (the reference is still sunk) |
| `byp` | input | 1 selects the bypass pad while `en` is 1 |
| `iref` | input | 100 uA reference current, sunk by the reference diode |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

| EN | BYP | BAND | Mode |
|---|---|---|---|
| 0 | any | any | Off: every switch open, every bias off, the 100 uA reference sunk to vss |
| 1 | 0 | 0 | LNA, 2.4 GHz path |
| 1 | 0 | 1 | LNA, 3 to 5 GHz path |
| 1 | 1 | any | Bypass: a resistive T pad of two sg13_lv switches and an rppd joins `rfin` to `rfout`, the LNA's bias and its output switch are off |

The bypass, its review and its budgets are described in `doc/bypass.rst`. A replacement of the class-A follower by a stage that sources and sinks was planned, reviewed and drawn as a trial, and is not in the macro yet; `doc/output_stage.rst` gives its figures and why it waits.

## Coils

The six coils are not part of the core. `tyrian_twopath` places them around `lna_core`, each between two of its ports, as lumped models: an inductance with a fixed series resistance that sets its Q at one frequency. When the netlist changes, the table is printed again with `python3 doc/coil_table.py circuit/tyrian_twopath.sp`, and a test fails until it is.

<!-- Printed by doc/coil_table.py from circuit/tyrian_twopath.sp, the coil model and the port order of lna_core. -->
| Coil | Inductance (nH) | Series R (ohm) | Q | At (GHz) | Core ports |
|---|---|---|---|---|---|
| Lg_lb | 4.5 | 6.79 | 10 | 2.4 | `sw_lb`, `gate_lb` |
| Ls_lb | 0.48 | 0.72 | 10 | 2.4 | `src_lb`, `vss` |
| Lg_hb | 3.6 | 9.05 | 10 | 4 | `sw_hb`, `gate_hb` |
| Ls_hb | 0.25 | 0.63 | 10 | 4 | `src_hb`, `vss` |
| L_load | 4 | 6.03 | 10 | 2.4 | `load`, `vdd` |
| L_peak | 1 | 1.51 | 10 | 2.4 | `drain`, `buf_in` |

## Results

Each row gives its value at the typical corner (tt) and the value nearest its limit over the five corners (tt, ss_cold, ss_hot, ss_bcs, ff_cold), both from the run `signoff run signoff/tyrian_twopath.toml` of the macro with the low band's cascode gate stack drawn. In that run the survival bench passed its 20-minute limit while other runs shared the machine, so it ended in SIGNOFF FAIL on that time-out alone, and the three survival rows are taken from `signoff sim signoff/tyrian_twopath.toml survival --corner ff_cold` of the same netlist. With them, 39 of the 44 rows are met, and the two LNA survival rows and the three selectivity rows fail and stand in `signoff/pending`. Five of the six planted faults were caught, and the swapped gate coils no longer fail s11_lb, which `signoff/pending` lists. The source column says where a figure comes from. The drawn cells are the netlist that `make netlist` builds from the drawn `lna_core`: signoff's extraction with the fingers of each RF cell merged back into the cell as drawn, simulated with the six lumped coils. The model is the noisy two-port of `model/`, built from block simulations of the schematic. The input device currents give the least and greatest of 16 mismatch samples at each corner, and the typical power those of its 16 samples at tt. The drawn-cell targets, the current-density row and the bypass, mode-change and survival rows are the project's own rows, held like the specification's. The survival rows run at ff_cold alone, so they have no typical figure.

<!-- Printed by doc/performance_table.py from the values of signoff run signoff/tyrian_twopath.toml. -->
| Parameter | Limit | Typical | Worst | At | Source |
|---|---|---|---|---|---|
| S21 at 2.4 GHz, low band (dB) | >= 10 | 13.47 | 11.36 | ss_hot | drawn cells |
| NF at 2.4 GHz, low band (dB) | <= 3.5 | 2.51 | 3.35 | ss_hot | drawn cells |
| S11 worst, 2.3 to 2.5 GHz (dB) | <= -7 | -11.5 | -10.3 | ss_bcs | drawn cells |
| S21 least, 3 to 5 GHz, high band (dB) | >= 8 | 13.69 | 12.07 | ss_hot | drawn cells |
| NF greatest, 3 to 5 GHz (dB) | <= 4.5 | 2.72 | 3.48 | ss_bcs | drawn cells |
| S11 worst, 3 to 5 GHz (dB) | <= -7 | -7.8 | -7.1 | ss_bcs | drawn cells |
| S21 least, high band, drawn-cell target (dB) | >= 12 | 13.69 | 12.07 | ss_hot | drawn cells |
| NF greatest, high band, drawn-cell target (dB) | <= 3.5 | 2.72 | 3.48 | ss_bcs | drawn cells |
| S21 ripple, 3 to 5 GHz, high band (dB) | <= 2 | 5.65 | 5.80 | ss_bcs | drawn cells |
| S21 at 2.44 GHz over 3.3 to 5 GHz, low band (dB) | >= 6 | 4.89 | 4.41 | ss_hot | drawn cells |
| S21 over 3 to 5 GHz less 2.4 to 2.5 GHz, high band (dB) | >= 0 | -1.84 | -2.11 | ss_cold | drawn cells |
| K least to 30 GHz, low band | >= 1 | 83.7 | 69.0 | ff_cold | drawn cells |
| K least to 30 GHz, high band | >= 1 | 13.9 | 11.4 | ff_cold | drawn cells |
| \|delta\| greatest to 10 GHz, low band | <= 1 | 0.88 | 0.90 | ff_cold | drawn cells |
| \|delta\| greatest to 10 GHz, high band | <= 1 | 0.88 | 0.90 | ff_cold | drawn cells |
| Ringing after 5 ns, low band | <= 0.01 | 1.4e-04 | 3.1e-04 | ss_hot | drawn cells |
| Ringing after 5 ns, high band | <= 0.01 | 5.8e-05 | 1.3e-04 | ss_hot | drawn cells |
| Transient gain, least window (dB) | >= 8 | 13.22 | 11.10 | ss_hot | drawn cells |
| Input device current, low band (mA) | 4.4 to 6.6 | 5.11 to 5.66 | 4.64 to 6.03 | every corner | drawn cells |
| Input device current, high band (mA) | 4.4 to 6.6 | 5.25 to 5.82 | 4.74 to 6.36 | every corner | drawn cells |
| DC paths over the kit's current density | <= 0 | 0 | 0 | every corner | drawn cells |
| IIP3 at 2.4 GHz (dBm) | >= -10 | -8.75 | -9.50 | ss_cold | model |
| IIP3 at 2.4 GHz, two tones (dBm) | >= -10 | -8.35 | -9.28 | ss_cold | drawn cells |
| Model NF less transistor NF (dB) | <= 0.5 | 0.028 | 0.037 | ss_bcs | model, drawn cells |
| Bypass S21 least, 2.3 to 5 GHz (dB) | >= -9 | -5.64 | -6.86 | ss_bcs | drawn cells |
| Bypass S21 greatest, 2.3 to 5 GHz (dB) | <= -3 | -5.26 | -4.88 | ff_cold | drawn cells |
| Bypass S11 worst, 2.3 to 5 GHz (dB) | <= -10 | -11.5 | -10.7 | ss_hot | drawn cells |
| Bypass S22 worst, 2.3 to 5 GHz (dB) | <= -10 | -13.9 | -13.2 | ss_hot | drawn cells |
| Bypass K least to 10 GHz | >= 1 | 1.79 | 1.67 | ff_cold | drawn cells |
| Bypass \|delta\| greatest to 10 GHz | <= 1 | 0.33 | 0.36 | ff_cold | drawn cells |
| Bypass IIP3 at 2.44 GHz (dBm) | >= 10 | 23.5 | 18.4 | ss_bcs | drawn cells |
| Bypass input P1dB at 2.44 GHz (dBm) | >= 0 | 4.0 | 4.0 | every corner | drawn cells |
| Bypass supply current (uA) | <= 200 | 100.0 | 100.0 | ss_hot | drawn cells |
| Gain 1 us after a mode change, from final (dB) | <= 0.5 | 0.028 | 0.117 | ff_cold | drawn cells |
| Survival, bypass, 0 dBm (V) | <= 1.65 | not run at tt | 1.568 | ff_cold only | drawn cells |
| Survival, low band, 0 dBm (V) | <= 1.65 | not run at tt | 2.238 | ff_cold only | drawn cells |
| Survival, high band, 0 dBm (V) | <= 1.65 | not run at tt | 2.534 | ff_cold only | drawn cells |
| Model bypass S21 less transistors' (dB) | <= 0.5 | 0.188 | 0.200 | ss_hot | model, drawn cells |
| Power at 1.2 V, greater mode (mW) | <= 12 | 11.22 to 11.80 | 11.80 | tt, 16 samples | drawn cells |

Survival in the LNA modes is not met: 0 dBm drives the follower's gate to 2.238 V (low band) and 2.534 V (high band) against its bulk, over the 1.65 V that the kit allows. Three clamps were tried on the schematic, and `doc/failures.rst` records them.

The three selectivity rows are not met either: the high band ripples by 5.80 dB over 3 to 5 GHz at ss_bcs against 2 dB, the low band puts 2.44 GHz 4.41 dB above 3.3 to 5 GHz at ss_hot against 6 dB, and the high band's worst point in band is 2.11 dB below its gain at 2.4 to 2.5 GHz at ss_cold against 0 dB (the aim is 6 dB). `doc/failures.rst` records three attempts for each, and `doc/tuned_load.rst` the trades against NF, S11 and IIP3 that hold them.

The low band's IIP3 is held twice: on the drawn cells by two tones at every corner (row iip3_lb_drawn, -9.28 dBm at worst, at ss_cold), and by the model (row iip3_lb, -9.50 dBm at ss_cold), which subtracts a 0.6 dB allowance for the drawn wiring so that it reads below the drawn cells at every corner. At the supply and temperature crossing of ss, 1.08 V, -40 C and bcs passives the drawn cells read -10.13 dBm, outside the sign-off corners, and `signoff/pending` lists it. The high band's two tones read -12.19 dBm at tt on the schematic (`make iip3`), and no row holds them. The stretch goals are printed and gate nothing. NF at 2.4 GHz misses the 2.8 dB stretch at ss_hot and ss_bcs (3.35 dB at ss_hot), S11 meets -10 dB in the low band (-10.3 dB at ss_bcs), and the high band reaches -7.1 dB against the -10 dB stretch. Both misses were taken through three recorded attempts, which `doc/failures.rst` gives with what limits them. `doc/datasheet.rst` holds the mode table (gain, NF, S11, S22, IIP3, P1dB and supply current of each mode), the P1dB and blocker curves, the figures of every corner, the curves, the schematic beside the drawn cells, the model's parameters, the current densities, the mirror's tails and the mode changes.

## Layout

The core is drawn by a Magic script that places the kit's generated devices and wires them with straight metal. A KLayout step then adds the EXTBlock, pSD and nSD layers that Magic leaves off the rppd and rhigh bodies. The core measures 299.5 um by 176 um (52,717 um2).

![Drawn core](doc/plots/layout.png)

- The low-band path lies below the centre line and the high-band path mirrors it above. Each input device is a row of ten RF cells with a gate comb fed at its middle. Its path diode is one more 4-finger cell of the row at the same pitch, at the row's left end. Every stripe of the input cells, the path diodes and the band switches takes Via1 only under its own strap. The low-band Cex, 20 um square, is too large to sit beside the gate trunk, so it sits below the clamp's gate feed, 2.4 um off the block capacitor.
- The shared node `casc` is a Metal4 plate between the two rows that runs on to the source straps of the cascode. The cascode's drain rises to TopMetal1 along its whole strap and leaves clear of the gate, which is fed from its lower bar by a 2.2 pF MIM below the cascode.
- The buffer with its two output MIMs fills the lower right corner. Its follower is 20 fingers of 10 um. The Metal5 bottom plates of the MIMs are `out_lna`, and the output switch sits to their left at the bottom edge with `out_lna` on its even stripes and `rfout` on its odd ones, so `rfout` carries only the switches and a short patch down to the port.
- The input switch of the bypass pad sits in the left side of the edge ring at the `rfin` port, and its own substrate ring closes the ring there. `rfin` takes its four inner stripes under the `rfin` plate. The plate leaves the gap between the band switches open and joins their plates by a 1 um bridge, since a plate over the gap put 4 fF more on `rfin`, most of it to `byp_on`, `mid` and the vss band. The bypass adds 5 fF of wiring to `rfin`.
- The pad's common node `mid` runs on TopMetal2, 3 um wide, down the left edge and along the bottom edge to the output pad switch beside the output switch. Over about 310 um it adds about 1 ohm to the pad's series arms, where a Metal3 line 1 um wide would have added 27 ohm. It crosses the bottom ports high above them and couples at most 2.4 fF to any of them. The shunt rppd and the gate rhigh of the output switches sit beside them.
- The bias block fills the upper right corner. The reference diode and the NMOS master are one row of equal units about a common centroid (dummy, ref, m, ref, ref, m, ref, dummy). The PMOS master diode and its three copy legs are an array of two rows of equal 4 um by 1 um units, each unit paired with one of the same device in the mirrored column of the other row, with a dummy column at each end. The rail switches and the pgate pull-up sit to the right of the vdd riser. The cascode gate's stack (replica, wide diode, band switch) and its turn-off pull-down sit in the NMOS row between the buffer reference diode and the low-band replica cascode. Its source is one PMOS unit beyond the array's right dummy column, and `vcas` runs on its own Metal3 track to the cascode's gate resistor and the low-band replica cascode.
- The mode logic is 14 columns right of the pgate pull-up, each column an NMOS in the bottom row and a PMOS in the top row. Its outputs run on the 15 tracks between the NMOS row and the PMOS array, nine of them on to the centre line, and its inputs and their complements run on six tracks right of the array. `lna` and `byp_on` come down to the buffer and the output switches on Metal4 beside the vdd riser.
- Every DC path above 0.5 mA is sized to the kit's current densities at its highest current over the corners and the mirror's 16 mismatch samples (`layout/density.py`, table in the datasheet). The de-Q rppd is 9 um wide for that. Each change of layer on the two copy legs has at least two cuts, and the path diodes' sources reach the bias block's vss rail on a 1 um Metal3 strap along the centre line, because the vss band meets the edge ring only through the 0.16 um guard rings. The vss port sits on the edge ring beside the buffer, whose current is the one large current to vss, and the foot of the buffer's vss rail is widened along the ring to the port.
- Every NMOS device has its own substrate ring, strapped to vss in metal, and a substrate ring runs along the edge of the core.

| Port | Edge | Layer |
|---|---|---|
| `rfin` | left | Metal4 |
| `sw_lb`, `src_lb`, `buf_in` | bottom | Metal4 |
| `gate_lb`, `drain`, `load` | bottom | TopMetal1 |
| `rfout` | bottom, left of the output MIMs | Metal4 |
| `vss` | bottom, on the edge ring beside the buffer | Metal2 |
| `sw_hb`, `src_hb`, `vdd`, `iref`, `en`, `band`, `byp` | top | Metal4 |
| `gate_hb` | top | TopMetal1 |

The run `signoff run signoff/lna_core.toml` ends in SIGNOFF PASS. It finds no DRC error, matches the schematic, extracts capacitance only and holds the drawn cells with their coils to 10 dB of low-band S21 at five corners (11.36 dB worst, at ss_hot, with the low band's cascode gate stack). In the macro's sign-off our own measurement of the drawn core gives 5.44 um as the farthest distance from an N+ area to a substrate tie (LU.b allows 20 um) and no space below the wide-line rules.

## Set-up

```
make
make check
```

On a fresh clone, `make` installs the pinned Python packages of `requirements.txt` that are missing, draws the core, builds the netlist of the drawn cells, runs the benches of the results table at tt and prints the table's rows at tt with their results. The survival rows are held at ff_cold, so `make` prints them as not run. It took 15 minutes on 3 cores in a fresh clone, most of it the bypass mode changes and the low band's two tones on the drawn cells, and it fails when a row misses. `make check` runs the tests and both sign-off runs, and builds what they need first. Both stop with a message that names a missing tool: ngspice, Magic, signoff, python3 or the IHP SG13G2 kit under `$PDK_ROOT`.

## Tools

The project needs these tools, which the platform provides:

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 with the OSDI models of the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Magic 8.3 with the kit's device generators, which draws the core.
- Python 3.11 with numpy, scipy, scikit-rf, pytest, matplotlib and KLayout's Python module (`requirements.txt`).

## Commands

| Command | What it does |
|---|---|
| `make` | Installs the missing Python packages, builds the netlist of the drawn cells, runs the benches of the results table at tt and prints its rows at tt |
| `make check` | Runs the measurement tests, draws the core, then signs off the macro and the drawn core. `.ci/run` calls it |
| `make layout` | Draws the core in Magic and adds the resistor layers, giving `build/layout/lna_core.gds` |
| `make netlist` | Extracts the drawn core and merges the fingers of each RF cell back into one instance, giving `build/drawn/lna_core.spice`, which both sign-off configurations simulate |
| `make layout-plot` | Redraws `doc/plots/layout.png` from the drawn core |
| `make plots` | Runs both band benches, the bypass bench and the model at ss_hot on the drawn cells, the band benches again on the schematic, and redraws the band, stability, model and mode curves in `doc/plots` |
| `make noise` | Runs both band benches at ss_hot on the drawn cells and prints the noise contributors at 2.4 and 5 GHz |
| `make crossings` | Runs the benches on the drawn cells at the process and passive crossings, and the low band's two tones at four supply and temperature crossings, outside the sign-off |
| `make iip3` | Runs the two-tone IIP3 benches of both bands on the schematic at tt and ss_cold, outside the sign-off, and redraws `doc/plots/iip3.png` |
| `make largesignal` | Runs the P1dB benches of every mode, the blocker benches of both bands and their blocker curves (`bench/largesignal.toml`) at every corner on the drawn cells, prints their table and redraws `doc/plots/p1db.png` and `doc/plots/blocker.png` |
| `make mirror` | Runs the power bench with 64 mismatch samples at ss_cold and ff_cold on the drawn cells, outside the sign-off, and prints each path current's least, greatest, mean and sigma |

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuit/` | Hand-written SPICE, one block a file |
| `bench/` | ngspice decks and their Python post steps |
| `measure/` | S-parameters, NF, K and delta, band figures, tone phasors and Touchstone I/O |
| `model/` | The noisy two-port model of each band: block simulations, element values, the scikit-rf cascade and the Volterra IIP3 |
| `layout/` | The Magic script that draws `lna_core` from the kit's generators, the GDS fix-up, the merge of the RF fingers into the drawn cells, the layout plot, our own measurement of LU.b and of the wide-line spacing, and the current-density check |
| `signoff/` | The sign-off configurations of the macro and the drawn core, the locked limits and the open list |
| `tests/` | Tests of the measurement code and the model, with our own decks and test layouts in `tests/cases/` and the planted circuit and layout faults in `tests/faults/` |
| `doc/` | Datasheet, design review, design failures, and the scripts of its plots and tables |
