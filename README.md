# lahar-demod

lahar-demod is a lock-in readout channel for an AC-excited resistive bridge, built on IHP SG13G2 with sg13_hv MOS devices, rppd and rhigh resistors and cap_cmim capacitors. It turns a 10 kHz bridge signal of up to 20 mV peak into two DC outputs, OUT for its in-phase part and OUTQ for its quadrature part, so that you can read a complex impedance. A 26 dB fully differential preamplifier feeds two square-rooting four-quadrant multipliers, which multiply the signal by a 400 mV peak reference sine and by its quadrature. An active-RC low-pass with a 1 kHz corner after each keeps the DC part. Because the demodulators are square-law multipliers rather than switches, odd carrier harmonics are rejected instead of passed at one third.

```
                                    ┌─► multiplier (YP/YN ◄─ REFP/REFN) ──OP/ON───► lowpass ──► OUT  (2 pF)
 bridge ──INP/INN──► preamp ──XP/XN─┤
 (1 kOhm arms)       26 dB, CMFB    └─► multiplier (YP/YN ◄─ REFQP/REFQN) ─OQP/OQN─► lowpass ──► OUTQ (2 pF)
 IBIAS ──► bias ──► currents for both paths, VCMI, VDA, REFCM, VMID ──► follower ──► VREFO (2 pF)
```

The nominal conversion gain is 40 V/V: OUT moves by 40 mV, relative to VREFO, for each millivolt of in-phase peak amplitude at the bridge, and OUTQ likewise for the part that leads the reference by 90 degrees. IBIAS is the sensor chip's V/R current, a reference voltage over rppd of the same film, so that every level of the channel is a ratio of rppd resistors.

The datasheet, doc/datasheet.md, is the guide for using the channel. It gives the pins, the operating conditions, the input common-mode range, the results with the run behind each figure, the main curves, the schematics and the layout.

## Results

Every figure below comes from the run that `make check` made in a clean clone of commit e44a0d4, with an empty HOME, in 34.5 minutes on 8 cores: the five cell configurations ended in SIGNOFF PASS and the channel's in SIGNOFF OPEN, with 267 passed, 0 failed. The check of the commit before, af706f5, gave the same figures but the CPU times (its channel runs took 30.5 to 65.0 s with other simulations running beside the check), and ended with 266 passed, 1 failed, because the stop of the modes bench at fast_hot was not yet listed in signoff/pending. In that run every bench of the channel simulates all five leaf cells (bias, ota_fd, multiplier, ota_se, follower) extracted from their layouts with capacitance only, with parallel fingers merged; the view "five extracted cells" says so. The multiplier configuration simulates the extracted multiplier with schematic cells around it. The model rows compare the real-number model, with parameters from block runs at the same corner, against the transistor channel on the five extracted cells. The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, slow passives) and fast_hot (ff, 3.6 V, 105 C, fast passives). IBIAS is the V/R current of the benches. At tt, the model bench and the preamp loop at 1 and 2.5 kOhm give no value, because the operating point reaches NaN, and the modes bench gives none at tt and fast_hot, because it stops at an ENQ edge (signoff/pending, doc/failures.md); those rows show the corners that gave values. Project rows are the project's own, in signoff/lahar.toml, and the quadrature path has only project rows.

| Row | Limit | Figure | Worst corner or point | View | Bench |
|---|---|---|---|---|---|
| Conversion gain at typical | 36 to 44 V/V | 38.76 V/V | tt | five extracted cells | channel |
| DC from a 90 degree input against the in-phase DC | at most 10 % | 0.55 % | fast_hot | five extracted cells | channel |
| Supply current at 3.3 V, 27 C, both paths running | at most 1.0 mA | 0.965 mA | tt | five extracted cells | channel |
| 2f output ripple at full scale (reported) | none | 72.65 to 76.47 mV peak to peak | all three | five extracted cells | channel |
| Conversion gain against typical at the same temperature | 0.7 to 1.3 | 0.976 to 1.020 | fast_hot, 105 C, 3.6 V | five extracted cells | gain |
| Rejection of a 20 mV peak 30 kHz input | at least 30 dB (stretch 40 dB) | 53.5 dB | fast_hot | five extracted cells | rejection |
| Four-quadrant nonlinearity of the multiplier | at most 2 % | 0.61 % | fast_hot, 3.0 V | five extracted cells | linearity |
| Four-quadrant nonlinearity, multiplier configuration | at most 2 % | 0.61 % | fast_hot, 3.0 V | extracted multiplier, schematics around it | linearity |
| Input-referred noise at 10 kHz (.noise estimate) | at most 40 nV/rtHz (stretch 25) | 24.69 nV/rtHz (19.51 at tt) | fast_hot | five extracted cells | noise |
| Output offset referred to the bridge, mean and 3 sigma of 20 samples | within ±3 mV | -1.37 to +0.79 mV | tt | five extracted cells | offset |
| Phase margin, preamp differential loop | at least 55 deg | 85.5 deg | fast_hot | five extracted cells | loop_preamp |
| Phase margin, preamp common-mode loop | at least 55 deg | 67.2 deg | fast_hot | five extracted cells | loop_preamp_cm |
| Phase margin, lowpass loops | at least 55 deg | 69.3 deg | fast_hot | five extracted cells | loop_lowpass |
| Phase margin, multiplier regulator loops (least of 20 loops at 5 grid points) | at least 55 deg | 60.3 deg | fast_hot | five extracted cells | loop_multiplier |
| Phase margin, VREFO follower loop | at least 55 deg | 73.7 deg | fast_hot | five extracted cells | loop_vrefo |
| Model conversion gain against the transistor channel | at most 5 % | 2.37 % at slow_cold, 2.33 % at fast_hot; no value at tt (signoff/pending) | slow_cold | model against five extracted cells | model |
| Model conversion gain of the quadrature path against the transistor channel (project row) | at most 5 % | 2.37 % at slow_cold, 2.33 % at fast_hot; no value at tt (signoff/pending) | slow_cold | model against five extracted cells | model |
| Lowpass corner of the model from a beat run (project row) | 700 to 1300 Hz | 837.9 Hz at slow_cold, 1217.5 Hz at fast_hot; no value at tt (signoff/pending) | slow_cold, fast_hot | model, parameters from runs on five extracted cells | model |
| Zero-input DC of OUT less VREFO, model beside transistors (printed) | none | -5.09 and -5.14 mV at slow_cold, -10.97 and -11.02 mV at fast_hot; no value at tt | all three | model and five extracted cells | model |
| Current into VDD and IBIAS with EN low, ENQ high, low and open (project rows) | at most 1 uA at tt, 5 uA at fast_hot | 0.0048 uA at slow_cold; no value at tt and fast_hot (signoff/pending) | slow_cold | five extracted cells | modes |
| RMS current from the bridge and each carrier source with EN low (project row) | at most 1 uA | 0.178 uA at slow_cold; no value at tt and fast_hot (signoff/pending) | slow_cold | five extracted cells | modes |
| Wake-up from EN rising to within 1 % of an always-on run (project row) | at most 2 ms | 0.9 ms at slow_cold; no value at tt and fast_hot (signoff/pending) | slow_cold | five extracted cells | modes |
| Supply current with ENQ low, 3.3 V, 27 C (project row) | at most 0.70 mA | no value at tt (signoff/pending); 0.682 mA at slow_cold, printed | tt | five extracted cells | modes |
| OUT with ENQ low against ENQ high, REFQ open, at VSS and at VDD (project row) | within 0.5 % | 0.0000 % at slow_cold; no value at tt and fast_hot (signoff/pending) | slow_cold | five extracted cells | modes |
| OUTQ less VREFO with ENQ low (project row) | within 1 mV | 0.26 mV at slow_cold; no value at tt and fast_hot (signoff/pending) | slow_cold | five extracted cells | modes |
| Worst single-cycle kick of OUT less VREFO or VREFO over 20 cycles after an ENQ edge, 0 and -135 degrees (project row) | within 0.5 % of full scale | 0.070 % at slow_cold; no value at tt and fast_hot (signoff/pending) | slow_cold | five extracted cells | modes |
| The same over the 40 cycles after each edge (project row) | within 0.5 % | 0.022 % at slow_cold; no value at tt and fast_hot (signoff/pending) | slow_cold | five extracted cells | modes |
| Quadrature recovery from ENQ rising, -135 degrees (project row) | at most 2 ms | 0.9 ms at slow_cold; no value at tt and fast_hot (signoff/pending) | slow_cold | five extracted cells | modes |
| Wake-up in the model bench, model beside transistors (printed) | none | 0.90 and 0.90 ms at slow_cold, 0.60 and 0.60 ms at fast_hot; no value at tt | slow_cold, fast_hot | model and five extracted cells | model |
| Quadrature conversion gain at typical (project row) | 36 to 44 V/V | 38.76 V/V | tt | five extracted cells | channel |
| OUT from a 90 degree input against the wanted OUTQ (project row) | at most 1 % | 0.55 % | fast_hot | five extracted cells | channel |
| OUTQ from a 0 degree input against the wanted OUT (project row) | at most 1 % | 0.55 % | fast_hot | five extracted cells | channel |
| Quadrature over in-phase gain, sigma of 20 samples (project row) | at most 0.666 %, so 3 sigma at most 2 % | 0.267 % (3 sigma 0.80 %) | tt | five extracted cells | offset |
| OUTQ offset referred to the bridge, mean and 3 sigma of 20 samples (project row) | within ±3 mV | -1.48 to +0.96 mV | tt | five extracted cells | offset |
| Rejection of a 30 kHz input on OUTQ (project row) | at least 30 dB | 54.3 dB | fast_hot | five extracted cells | rejection |
| Input-referred noise on OUTQ, quadrature reference at its peak (project row) | at most 40 nV/rtHz | 24.69 nV/rtHz | fast_hot | five extracted cells | noise |
| Phase margin, quadrature lowpass loop (project row) | at least 55 deg | 69.3 deg | fast_hot | five extracted cells | loop_lowpass |
| In-phase gain with REFQ open against REFQ driven (project row) | at most 1 % | 0.0000 % | all three | five extracted cells | channel |
| Preamp differential loop with 1 and 2.5 kOhm per side (project row) | at least 55 deg | 67.8 deg at fast_hot, 76.3 deg at slow_cold; no value at tt (signoff/pending) | fast_hot, 2.5 kOhm | five extracted cells | loop_preamp |
| DC over cycles 20 to 40 against the last 40, excitation ramped with VDD (project row) | at most 1 % | 0.0005 % | slow_cold | five extracted cells | channel |
| DC with the excitation up before VDD against the ramped run (project row) | at most 1 % | 0.0000 % | all three | five extracted cells | channel |
| CPU time of the longest channel run, one core (stretch project row) | 40 s | 39.0 s, met | fast_hot (36.7 to 39.0 s over the corners; 65.0 s in the check of af706f5, with other simulations beside it) | five extracted cells | channel |
| Output pole of the lowpass (project row) | 700 to 1300 Hz | 837.8 to 1217.4 Hz | slow_cold, fast_hot | five extracted cells | lowpass |
| Gain with rppd high and rhigh low, against typical (project row) | 0.7 to 1.3 | 1.270 | tt, -40 C, 3.0 V | five extracted cells | gain_skew |
| Gain with rhigh high and rppd low, against typical (project row) | 0.7 to 1.3 | 0.769 | tt, -40 C, 3.0 V | five extracted cells | gain_skew |
| Nonlinearity with IBIAS 5 % low and high (project row) | at most 2 % | 0.74 % | fast_hot, IBIAS 5 % low, 3.0 V | five extracted cells | linearity |
| Least overdrive of the output devices, x_min less 0.4 V (project row) | at least 50 mV | 56.8 mV | slow_cold, IBIAS 5 % low, 3.0 V | five extracted cells | linearity |
| Least saturation margin of M1, M2, M11, M12 (project row) | at least 50 mV | 182.6 mV | slow_cold, IBIAS 5 % low, 3.0 V | five extracted cells | linearity |
| Least saturation margin of M3, M6, M13, M16 from DA to DD (project row) | at least 50 mV | 147.4 mV | fast_hot, IBIAS 5 % low, 3.6 V | five extracted cells | linearity |
| Least saturation margin of the tails (project row) | at least 50 mV | 215.1 mV | tt, IBIAS 5 % high, 3.0 V | five extracted cells | linearity |
| Least saturation margin of the bias mirrors and cascodes (project row) | at least 50 mV | 73.7 mV | fast_hot, IBIAS 5 % low, 3.0 V | five extracted cells | linearity |
| DC shift of VREFO under 100 kOhm, and with IBIAS 5 % low (project rows) | at most 1 mV | 0.094 mV, 0.101 mV | fast_hot | five extracted cells | vrefo_load |
| 2f ripple on VREFO under 100 kOhm and 2 pF (project row) | at most 1 mV | 0.033 mV | slow_cold | five extracted cells | vrefo_load |
| Phase margin, VREFO follower with IBIAS 5 % low and high (project row) | at least 55 deg | 70.5 deg | fast_hot, IBIAS 5 % low | five extracted cells | loop_vrefo |
| DRC of each drawn cell in the kit's KLayout deck | zero errors | zero errors in all five |  | extracted layout | drc |
| LVS of each drawn cell | match | all five match |  | extracted layout | lvs |
| Planted layout and schematic faults (crossed copy drains, strapped copy drain, mirror source on S3 in ota_se) | caught | all three caught by LVS |  | extracted layout | faults |
| Planted fault (a lowpass R4 segment cut out by a wrong node) | caught | caught by the lowpass pole row (1622.9 Hz at fast_hot) |  | five extracted cells | faults |
| Planted faults judged on rows that give no value at tt (the same R4 fault on the model corner, the quadrature clamp switched with ON) | caught | not judged (signoff/pending) |  | model, five extracted cells | faults |

The channel bench prints the current into each block's supply from a zero-volt meter in spice/lahar.spice, averaged over the last 40 carrier cycles of its +20 mV in-phase run (same run, five extracted cells):

| Block | tt | slow_cold | fast_hot | Budget at tt |
|---|---|---|---|---|
| bias and levels | 68.4 uA | 61.3 uA | 76.6 uA | 70 uA |
| VREFO follower | 44.3 uA | 40.4 uA | 48.7 uA | 45 uA |
| preamp | 280.4 uA | 256.3 uA | 308.2 uA | 285 uA |
| multiplier, in phase | 236.7 uA | 274.0 uA | 195.3 uA | 237 uA |
| multiplier, quadrature | 236.7 uA | 274.0 uA | 195.4 uA | 237 uA |
| lowpass, in phase | 44.2 uA | 40.3 uA | 48.8 uA | 45 uA |
| lowpass, quadrature | 44.3 uA | 40.4 uA | 48.8 uA | 45 uA |
| IBIAS | 10.3 uA | 9.5 uA | 11.3 uA | 10 uA |
| whole channel | 965.2 uA | 996.0 uA | 932.9 uA | 974 uA |

The cells measure, with their extracted wiring (same run): bias 64,179 um² and 1936 fF, ota_fd 67,123 um² and 3720 fF, multiplier 54,773 um² and 1135 fF, ota_se 23,182 um² and 666 fF, follower 23,451 um² and 667 fF. Each cell's own row, in its configuration: bias levels and currents all within their windows, ota_fd 85.7 deg, ota_se 69.4 deg, follower 73.7 deg, multiplier nonlinearity 0.61 %. The noise stretch row (25 nV/rtHz) is met at every corner. `make rules` passed on all five GDS in the same run, with every N+ point within 11.38 um of a substrate tie and no wide-line space below its bound. Earlier runs, with one cell drawn, are in the history of this file.

## Running it

Two commands do everything on a fresh machine, including the installation of the Debian packages that the project uses (tcl, tcllib, make, patch, python3, gnuplot-nox for the plots, and librsvg2-bin, pngquant and fonts-dejavu-core for the schematic prints). Run them from the repository root as root:

| What | Command |
|---|---|
| Run the channel at tt and print its figures | `bash scripts/setup.sh && make sim` |
| Run the tests and every signoff configuration | `bash scripts/setup.sh && make check` |

`make check` netlists the leaf cells, draws and extracts each of them (`make pex`), runs the Tcl tests and the layout rules, and then `signoff run` on each configuration in signoff/. It then prints signoff/pending under its heading and ends with a line of the form `N passed, N failed`. A configuration counts as passed when signoff exits with 0, which it does for SIGNOFF PASS and SIGNOFF OPEN. The whole check took 34.5 minutes on 8 cores in the run named under Results, against the 25 minutes that the plan sets (signoff/pending, ci_time). Each transient bench prints the CPU time of each of its runs (cpu_*_s); in that run a channel run took 28.4 to 39.0 s of one core and a rejection run 19.8 to 47.0 s, with the check's other runs beside them.

The project needs these tools on the machine, outside the package manager: ngspice 45 with the kit's OSDI models, xschem, Magic, netgen, KLayout, the klayout module of the Python at `$PYTHON_EXE` (default /opt/eda/bin/python3), and `signoff`, the sign-off command of this workplace. The kit is read from `$PDK_ROOT/ihp-sg13g2`. `signoff` judges every row of the specification from the project's benches, DRC and LVS of the drawn multiplier, and the planted faults. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

These targets are not part of `make check`:

| Target | What it does |
|---|---|
| `make layout` | draws build/gds/<cell>.gds for each leaf cell with Magic (never committed) |
| `make pex` | extracts each drawn cell with `signoff extract` and writes build/pex/<cell>.spice with its parallel fingers merged (also run by `make check`) |
| `make layout-png` | renders doc/<cell>_layout.png from each GDS |
| `make schematics` | prints each leaf schematic with xschem to doc/schematic_<cell>.png |
| `make rules` | measures LU.b and the wide-line spacing on the GDS (also run by `make check`) |
| `make crossings` | runs the shortest benches at the crossings and writes doc/crossings.md |
| `make tables` | writes the operating-condition tables of doc/conditions.md |
| `make records` | runs the model bench at RECORD_CORNER (tt) and writes the model's long records to doc/records.md |
| `make plots` | runs the datasheet curves, the loop margins against load and the input range sweep (plots/lahar.toml), draws doc/plots/*.png with gnuplot and writes doc/input_range.md and doc/margins.md |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| INP, INN | input | bridge signal, common mode VDD/2, up to 20 mV peak differential, 500 Ohm per side at the design point |
| REFP, REFN | input | reference sine, 400 mV peak differential about REFCM |
| REFQP, REFQN | input | quadrature reference, as REFP and REFN but leading by 90 degrees, left open or tied to REFCM when unused |
| REFCM | output | reference common mode, 1.30 V less one PMOS threshold (about 0.55 V), a weak output that sinks 10 uA, for the reference source to float on |
| IBIAS | input | 10 uA into the pin at typical sheet resistance, a V/R current of the rppd film (1.30 V over 130 kOhm) within 5 % |
| OUT | output | DC output, VREFO + 40 V/V times the in-phase bridge amplitude, drives 2 pF |
| OUTQ | output | DC output, VREFO + 40 V/V times the quadrature bridge amplitude, drives 2 pF |
| VREFO | output | output reference, VDD/2 from a filtered 2 x 100 kOhm divider buffered by a unity follower, drives 2 pF and 100 kOhm |

IBIAS must track the rppd film. With a fixed 10 uA the levels move with the sheet resistance, and doc/conditions.md gives the gain and nonlinearity for a fixed 9, 10 and 11 uA. The conversion gain also depends on the bridge's own source resistance, since the preamp gain is R2/(R1 + Rs), which doc/conditions.md gives too, and OUT and VREFO ring with loads above their specified 2 pF, which doc/margins.md gives.

## Cells

Leaf cells are xschem schematics in xschem/, netlisted by `make netlist` into build/spice/. The levels above them are hand-written SPICE in spice/. multiplier.sch is typed out by xschem/multiplier_sch.tcl, which draws the cores, regulators and loads with wires. It keeps every device size in one table, which layout/multiplier.tcl repeats, and computes the device notes from those sizes and the kit's passive figures. It stops without writing if a pin or wire end would touch another net, and `make` reruns it when it changes. bias.sch, ota_fd.sch, ota_se.sch and follower.sch are drawn by hand in xschem, with wires, supplies at top and bottom and the signal left to right. `make schematics` prints each leaf schematic through xschem's SVG export (scripts/schematic.tcl) and renders it to doc/schematic_<cell>.png.

| Cell | Source | Contents |
|---|---|---|
| bias | xschem/bias.sch | self-biased cascode NMOS mirrors from IBIAS with rppd bias resistors, a PMOS cascode branch, VCMI (NMOS threshold replica plus 0.58 V), VDA (0.85 V), REFCM (1.30 V less a PMOS replica), the VMID divider with a 4 pF cap_cmim, the 5 uA sinks IB_LPF, IB_LPFQ and IB_REF and the 10 uA sink IB_MULQ beside IB_PRE and IB_MUL |
| ota_fd | xschem/ota_fd.sch | two-stage Miller, PMOS input, continuous-time CMFB with resistive sense and a PMOS error pair injecting into the first stage |
| multiplier | xschem/multiplier_sch.tcl, layout/multiplier.tcl | two square-rooting cores with inverted ports, summed into 6.8 kOhm rppd loads, four drain regulators that mirror their current into the PMOS tails, with the dummies and finger splits of the layout |
| ota_se | xschem/ota_se.sch | two-stage Miller, PMOS input, degenerated NMOS mirror load, the lowpass amplifier |
| follower | xschem/follower.sch | the ota_se topology with its own split (5 uA IB, 10 uA tail, 29 uA output source at tt), the VREFO unity follower |
| preamp | spice/preamp.spice | ota_fd with R1 = 2 kOhm and R2 = 50 kOhm rppd per side, and a 0.3 pF cap_cmim across each R2 for a bridge source of up to 2.5 kOhm per side |
| lowpass | spice/lowpass.spice | ota_se with R3 = 54.6 kOhm rhigh plus 101.4 kOhm rppd, R4 = 2 MOhm rppd and C4 = 80 pF cap_cmim per side |
| lahar | spice/lahar.spice | the channel: one preamp, an in-phase and a quadrature path (multiplier and lowpass each), 500 kOhm rhigh from each of REFP, REFN, REFQP and REFQN to REFCM, the follower from VMID to VREFO, which also drives both lowpass reference legs, and a zero-volt meter in each block's supply |

The multiplier departs from a single core. One core left a V12·V34² term from mobility reduction worth 5.9 % of full scale, so a second core with both ports inverted is summed at OP/ON, as the architecture allows. R3 is split between rhigh and rppd so that the gain stays within 30 % of typical when the two resistor films move apart (gain_skew bench). doc/design_review.rst lists the review findings and their fixes, and doc/failures.md every design failure met.

## Layout

Every leaf cell is drawn by a short Magic Tcl script in layout/, which places the kit's own generators (sg13_hv_nmos, sg13_hv_pmos, rppd, rhigh, cap_cmim) at positions computed from the device sizes at its top and wires them with straight metal on fixed coordinates, with no router and no search. The procedures that every script uses (placing a generator, terminals, buses, rails and port labels) are in layout/draw.tcl. ota_se.tcl and follower.tcl set their sizes and share the Miller-amplifier floorplan of layout/miller.tcl. The sizes at the top of each script must equal the schematic's, and LVS fails where they do not. `make layout` runs every script in Magic and then adds the EXTBlock layer that Magic leaves out of rppd (layout/extblock.py).

Each drawn cell has its layout key in signoff/lahar.toml, so every bench of the channel simulates it extracted with capacitance only. The channel reads build/pex/<cell>.spice, Magic's netlist from `signoff extract` with each set of fingers that share their four nets and sizes merged into one device of m fingers by scripts/reduce.tcl, every capacitor kept. Each cell's own configuration matches Magic's netlist against the schematic (LVS). The channel's configuration, of kind models, takes the merged netlist as given, and tests/reduce.test checks the merge. Magic writes each finger as a device, 769 transistors in the five cells against 198 merged, and the merge cut a channel run by a factor of 3.3 (doc/failures.md). Each cell also has a configuration of its own (kind analog, the three corners of the locked files) with one row on that cell alone:

| Cell | Configuration | Its own row |
|---|---|---|
| bias | signoff/bias.toml | VCMI less its replica's threshold, VDA, REFCM, VMID less VDD/2 and the six output currents against IBIAS, at rest, each within a window from the plan |
| multiplier | signoff/multiplier.toml (locked limits) | four-quadrant nonlinearity, at most 2 % |
| ota_fd | signoff/ota_fd.toml | preamp differential loop phase margin, at least 55 deg |
| ota_se | signoff/ota_se.toml | lowpass loop phase margin, at least 55 deg |
| follower | signoff/follower.toml | VREFO follower loop phase margin, at least 55 deg |

Every N+ area lies within 20 um of a substrate tie, every well has its own tie, and every port is labelled on metal in the top cell. `make rules` measures LU.b and the wide-line spacing on every GDS.

### bias

![bias layout](doc/bias_layout.png)

The NMOS sinks and their cascodes are unit fingers interleaved in one row with dummies at both ends, and the PMOS reference branch and its copies likewise in a row of their own, with MP9 in its own well on NREF. The level resistors R1 to R5 are rppd segments interleaved in one row between dummy resistors (R1 and R2 in two, R3 in three, R4 in four, R5 in six), and the VMID divider (four segments a side) and its cap_cmim lie apart at the right. The mode group sits in rows of its own at the top, with the 150 um long pulls drawn as long single devices. VDA runs five tracks and a supply bus away from NREF, because coupling between them closes a loop through REFCM (doc/failures.md). benches/bias.sp runs the cell alone at rest from a 50 us transient, with each output into its block's own PMOS diode. The cell is 64,179 um².

signoff/bias.toml gives each figure its window and the reason for it.

### Multiplier

![multiplier layout](doc/multiplier_layout.png)

| Group | Arrangement |
|---|---|
| M1, M2, M11, M12 | one row, two fingers each in the order A B C D D C B A, one dummy at each end |
| M3-M8, M13-M18 | one n-well per cell on its source node, each cell A B C C B A with end dummies, cells A and B in the upper row and D and C below, so that A and C lie on one diagonal |
| M9, M10, M19, M20 | one n-well on VDD, per tail four groups of four fingers and two of two, in a row that reads the same both ways, with a dummy at each end |
| R_L | two segments per load, A B B A between dummy resistors |
| regulators | one row above their compensation capacitors, the capacitors in one row at the bottom |
| channels | metal4 beside the core, mirrored about its centre (OP facing ON, each drain and source facing its mirror), in the gaps between the regulators |
| supplies | VDD and VSS as 1.2 um rails on the outer tracks of their rows and 2 um channels, with six cuts a via layer where a rail meets its channel |

The output holds v²·(βA + βC − βB − βD), so the quad puts A and C on one diagonal. `make gradient` moves β by 1 % between two pairs of cells on the schematic at tt: with A and C in one row against B and D, OP less ON moved by 0.98 mV at V12 = 0, and with the rows or the columns of the drawn quad by under 1 nV. A step between the columns leaves 1.97 mV of reference feedthrough at 10 kHz, which the lowpass removes.

`make wiring` extracts the cell and prints the wiring capacitance of its signal nets. On commit 63a1029 it gave OP 52.97 fF and ON 49.98 fF, of which 13.07 and 14.07 fF to the four drain nodes, XP 21.97 fF and XN 23.42 fF, and 39.4, 45.5, 44.5 and 34.1 fF on DA to DD. The layout script prints the supply current density: 0.39 mA into the four tails at full scale and -40 C gives 0.33 mA/um on the rails, 0.20 mA/um on the channels and 0.065 mA a cut, against the kit's 2 mA/um on Metal2 to Metal4 and 0.4 mA a via cut (its tech LEF). The cell is 54,773 um² (signoff's multiplier.area_um2).

### ota_fd

![ota_fd layout](doc/ota_fd_layout.png)

The 720u/2u input pair is drawn as two rows in the order A B B A over B A A B, in groups of 18 fingers in one well on TAIL, with dummies on VDD in wells of their own at the row ends. The NMOS loads are interdigitated in two-finger groups. The two halves are mirrored about one vertical axis, with the Miller capacitors, the common-mode sense resistors (each rhigh R3 and R4 in two segments) and their capacitors symmetric on it and CMS on the axis. X1 and X2 never run on neighbouring tracks, which holds their coupling to 31 fF. layout/extblock.py also adds the EXTBlock and nSD layers that Magic leaves out of rhigh. The cell is 67,123 um².

### ota_se and follower

![ota_se layout](doc/ota_se_layout.png)

The input pair is 24 two-finger units that share their drains, in A B B A order with a dummy at each end, and the mirror load 12 single-finger units in A B B A order between dummies, with the output device and the clamp beside it. The degeneration resistors lie between dummy resistors, and the compensation capacitor and zero resistor are farthest from the pair. An empty track keeps the first-stage output X off the D1 track, because the capacitance of X forms a pole with RZ. ota_se is 23,182 um² and the follower 23,451 um².

The planted faults are patches that the fault check applies to a copy. tests/faults/strapped_copy_drain.patch moves the drain of M4 in the layout script from OP to ON, and tests/faults/crossed_copy_drains.patch crosses the drains of M4 and M5 in the schematic. LVS catches both. tests/faults/mirror_source_on_s3.patch puts the sources of the mirror output MN4 on the S3 bus of the Miller-amplifier layout, and LVS catches it in ota_se's configuration. tests/faults/lowpass_r4_segment.patch starts the third R4 segment of the lowpass on the wrong node, so R4 falls to 1.5 MOhm. Two fault entries plant it: the lowpass pole row catches it on the transistors, and the project row model_lowpass_corner catches it on the model's own corner from its beat run, a figure measured by running the model.

## Benches

Every bench instantiates the bias cell, so VCMI, VDA, REFCM and VREFO move with the corner. benches/sources.sp holds the stimulus constants and the bias source, and every deck includes it. IBIAS comes from a bench-side V/R generator, 1.30 V over 130 kOhm of kit rppd mirrored into the pin with 10 MOhm in parallel, so it is 9.3 uA at slow_cold and 11.1 uA at fast_hot. The deck parameter ibias_scale scales it, and ibias_fixed=1 replaces it with a fixed 10 uA. The bridge is a bench model with 1 kOhm arms about VDD/2 (rbridge = 500 Ohm per side), the reference comes from two 0.2 V peak sines floating on REFCM through 1 kOhm each, the quadrature reference from two more that lead them by 90 degrees, and OUT, OUTQ and VREFO are each loaded with 2 pF, as the converter that reads them. EN and ENQ are driven through 1 kOhm from sources that follow VDD and are high unless a run moves their edges, and the IBIAS generator, which has 1 pF of output capacitance, is gated with EN. The rig meters the current into INP and INN, and can tie REFQP and REFQN to either rail. Every bench that loads the preamp carries both multipliers. Transient benches run 80 carrier cycles (8 ms) with a 2 us step limit and average over the last 40, and they print the CPU time of each run from ngspice's own count. In the channel bench the bridge excitation follows the supply ramp, as the sensor chip's does. Every run uses `rshunt=1e12` (1 TOhm from every node to ground), because without it the operating point at -40 C fails on the nodes between series poly resistors. The channel's configuration also sets `pivrel=1e-2`, a stricter pivot choice in ngspice's Sparse solver, because with every cell extracted the loop_vrefo operating point at tt went to NaN with the default 1e-3; it took the same Newton iterations in a channel run and gave the same output to 1 uV. Some operating points and one transient step at tt still reach NaN (signoff/pending, doc/failures.md). Where gmin and source stepping still fail (the preamp at slow_cold), ngspice reaches the operating point by its pseudo-transient method. The scripts accept that only when ngspice reports it finished, and the loop benches then check the operating state before judging a loop.

The linearity bench also prints the margins of the multiplier over its grid. Bench copies of the core devices sit on the same node voltages as the cell's devices and give their threshold and saturation voltage, which works on the extracted cell too. margin_x is the least overdrive of the output devices (x_min less the 0.4 V reference peak), margin_input, margin_drain and margin_tail the least saturation margins of M1, of M3 counted from its drain DA, and of the tails, and margin_bias the least saturation margin of the bias cell's mirrors and cascodes.

The CPU times below are those that the benches printed in the full signoff run named under Results, one core for each single-threaded ngspice run on a loaded 8-core machine. The same deck varies by about 30 % with the load of the host.

| Bench | Kind | Runs | CPU time of one transient run |
|---|---|---|---|
| channel | deck with supply and excitation ramp, 7 transients (±20 mV in phase, ±20 mV at 90 degrees, excitation up first, ±20 mV with REFQ open) | 3 corners | 55.3 to 82.4 s |
| gain | Tcl command, 4 transients | 18 points | 38.0 to 62.0 s |
| gain_skew | Tcl command, 6 transients | tt at -40, 27 and 105 C, 3.0 V | 38.8 to 65.9 s |
| rejection | deck, 5 transients (zero, 10 kHz at 0 and 90 degrees, 30 kHz at 0 and 90 degrees) | 3 corners | 36.6 to 92.2 s, the 30 kHz runs the longest |
| offset | deck, 2 transients (zero and 45 degrees) | 20 mismatch samples at tt | 34.2 to 52.8 s |
| linearity | deck, 17 x 17 dc grid with the margins | 8 points at each corner | no transient |
| noise | deck, .noise at 10 kHz on OUT and on OUTQ, the density, and the output density of each path from 1 Hz to 10 kHz with both carriers at rest | 3 corners | no transient |
| loop_preamp, loop_preamp_cm | Tcl command, Tian's double injection | 3 corners, loop_preamp also at 1 and 2.5 kOhm per side | no transient |
| loop_lowpass | Tcl command, both lowpass loops | 3 corners | no transient |
| loop_multiplier | Tcl command, 4 loops at 5 grid points | 3 corners | no transient |
| loop_vrefo | Tcl command, follower loop with 100 kOhm and 2 pF on VREFO | 3 corners, also with IBIAS 5 % low and high | no transient |
| vrefo_load | deck, 2 transients without and with 100 kOhm on VREFO | 3 corners, also with IBIAS 5 % low | 39.4 to 51.2 s |
| lowpass | deck, ac from each lowpass's inputs to OUT or OUTQ less VREFO, and their operating points | 3 corners | no transient |
| model | Tcl command, preamp, noise, multiplier grids and lowpass block runs, the model of both paths, and 6 channel transients (EN rising at 1 ms, ±20 mV in phase, ±20 mV at 90 degrees, zero input) | 3 corners | 39.9 to 89.1 s (run of 3ed3fff, with `make plots` beside it) |
| modes | deck, 10 transients (EN rising at 1 ms, EN low with ENQ low and open, always on, ENQ low with REFQ open, at VSS and at VDD, ENQ falling at 4 ms and rising at 8 ms at 0 and -135 degrees, always on at -135 degrees) | 3 corners | 7.3 to 90.3 s at tt and fast_hot (run of 3ed3fff, with `make plots` beside it), 8 to 126.6 s at slow_cold (run of 3fe802a, with three other benches beside it) |

The measurement scripts in scripts/ are Tcl: measure.tcl holds the bench constants, the cycle average, ripple, k·x·y fit, rejection, phase margin and crossover, the typical-corner header and the ngspice log check, and runs.tcl the parallel runs of `make crossings`, `make tables` and `make plots`, with their names and figure reading. measure.tcl also holds the fits of the model bench (the multiplier's terms from its grid, white and flicker noise from a density, the preamp's gain and pole from its response at one frequency), the gain from two runs of opposite sign, the lowpass response, the level crossing and the flat span of the input range sweep. The tests in tests/ feed them signals with known answers, swapped inputs and broken files, and run the loop script on a textbook loop through ngspice. tests/rules.test writes small GDS cases with known answers from tests/cases/rules/writer.tcl into build/tests/rules, one on each side of every bound of the layout rules below.

## Model

The real-number model in model/lahar.sv has one SystemVerilog module for each block, and runs in Icarus Verilog 13. Icarus takes real ports, plusargs read at run time and $dist_normal with an integer seed, and it needs no C++ build step. It models both paths: INP, INN, REFP, REFN, REFQP and REFQN in, OUT, OUTQ and VREFO out. Each noise sits where it arises:

- The preamp is a gain with one pole and an output offset, with its own white input noise density, which the reference mixes to DC.
- Each multiplier, one on REF and one on REFQ with parameters of its own, applies its gain, an offset at each port and at the output, a third-order term at each port and the even-order terms x², y², x²y and xy². It samples its reference on the tick that updates x, so both ports stand for the same input step.
- Each lowpass is a gain with one pole about VREFO, with an input offset, a white density and a flicker term at its input. The flicker term has the density flicker²/f^exponent and comes from thirteen seeded first-order sections two a decade from 0.1 Hz to 100 kHz, each started in its stationary spread. Each noise source draws from a stream of its own.

The model has the pins EN and ENQ. EN low holds OUT, OUTQ and VREFO at VSS, and ENQ low parks OUTQ on VREFO. Each path starts its wake delay after its enable rises, then runs from rest. You give the model its parameters in a plain file of `name = value` lines in SI units, which scripts/model.tcl checks before it builds and runs the testbench (model/bench.sv). The testbench drives the same bridge and carriers as the transistor benches, with the constants of benches/sources.sp, and records OUT and OUTQ less VREFO. Mismatch offset is not modelled: the offsets are those of the schematic's operating point.

The model bench (scripts/agreement.tcl) takes the parameters at each corner from block runs:

| Parameters | Block run |
|---|---|
| preamp gain and pole from its response at 10 kHz, output offset, own input noise at 10 kHz | benches/preamp.sp, in place in the channel |
| each multiplier's terms, from a least-squares fit of its DC grid on its own bias outputs with its lowpass as load | benches/grid.sp |
| each lowpass's gain and pole from its own inputs, and its input offset from the operating point | benches/lowpass.sp |
| each lowpass's white and flicker terms, fitted from 1 Hz to 1 kHz to the .noise of OUT less VREFO (OUTQ less VREFO) with both carriers at rest, referred to its input through its gain and pole | benches/noise.sp |

It takes the bias start-up delay from a transistor run with EN rising at 1 ms (VREFO within 1 % of its level), and gives it to both paths as wake_s and wake_q_s, since the same mirrors start them. It then runs the model and the transistor channel on ±20 mV in phase and in quadrature and at zero input, and prints gain_error_pct and gain_q_error_pct, the zero-input DC of both beside each other (model_rest_i_mv and rest_i_mv, and the same for q), model_pole_hz, the model's lowpass corner from the beat of a 10.5 kHz input on the 10 kHz carrier against its conversion gain, and the wake-up to 1 % of the model (model_wake_ms) beside the transistors' (wake_ms). The lowpass R4 fault is caught on that model figure as well as on the transistors' corner.

tests/model.test pins each term of the model to a known answer on an ideal channel of 20 V/V: a 10.5 kHz input through a 1 kHz pole beats at 0.35777 V, a 20 kHz preamp pole leaves 16 V/V within 0.3 %, each third-order term alone gives 20.6 and 22.4 V/V, x and y offsets of 10 and 20 mV give -2.000 mV at zero input and 38.000 mV with a 20 mV DC input and the reference at rest (which tells the ports apart), an output offset of 1 mV gives -10.000 mV, and a flicker density of 1 uV at 1 Hz comes out as 10 uV/sqrt(f) within 10 % at 10 Hz, 100 Hz and 1 kHz.

## Crossings

The locked corners leave out the crossings of the specification's ranges. crossings/lahar.toml includes the channel configuration and adds six corners: ss and ff at 3.0 V with typical passives at -40 C and 105 C respectively, ff with slow passives at -40 C, ss with fast passives at 105 C, and tt at -40 C and 105 C at 3.0 V. `make crossings` runs the linearity (with its margins), loop_multiplier, loop_preamp (also with 1 and 2.5 kOhm per side), loop_preamp_cm, loop_lowpass, loop_vrefo and noise benches once at each of them, outside CI, and writes doc/crossings.md. In its run at commit b2c6895 every row was met at every crossing, and the preamp's differential loop kept at least 71.6 degrees with 2.5 kOhm per side (ss_hot_bcs). Only the stretch row noise_stretch, which gates nothing, was missed at ss_hot_bcs (26.56 nV/rtHz) and tt_hot_low (25.31 nV/rtHz), against 26.2 nV/rtHz at ss_hot_bcs in the crossing run of 1b82475 before the quadrature path. `make tables` writes doc/conditions.md: the gain against the bridge source resistance, and the gain and nonlinearity with a fixed IBIAS. The lowpass and follower margins against load, from 2 to 50 pF at the three corners, are run once, by `make plots`, which draws them and writes doc/margins.md. The file is still the record of commit 31e446d, from before the quadrature path and the current cuts, because the channel bench's excitation-first run stops at the fixed 9 uA point at slow_cold (signoff/pending, latch_fixed_ibias).

## Layout rules

`make rules` measures two of the kit's rules, LU.b and the space beside wide lines, on the GDS of every drawn cell (build/gds/CELL.gds, top cell CELL). You can run the script on any cell with `$PYTHON_EXE scripts/rules.py FILE.gds TOP`. It is written in Python rather than Tcl because it needs KLayout's geometry engine (the klayout module) to read GDS and measure distances, and plain tclsh can do neither.

The script reads the drawing datatypes of the kit's layer map and flattens the top cell. An N+ area is Activ outside NWell and PWell block that is covered by neither pSD nor nSD block. A substrate tie is Activ under pSD outside NWell and PWell block. LU.b is met when every point of every N+ area lies within 20 um of a tie. Note that this is stricter than the kit's own deck, which passes an N+ shape as soon as any part of it is within reach of a tie. Distances are Euclidean and accurate to about 2 nm.

A wide line is what remains of a metal shape after it is shrunk and regrown by half the width bound, so it must be strictly wider than the bound. The space is measured from that part to every other shape on the same layer, and to notches of the same shape, where the two edges run side by side for more than the run bound.

| Rule | Layer | Line wider than | Run above | Least space |
|---|---|---|---|---|
| M1.e | Metal1 | 0.3 um | 1 um | 0.22 um |
| M1.f | Metal1 | 10 um | 10 um | 0.6 um |
| M2.e to M5.e | Metal2 to Metal5 | 0.39 um | 1 um | 0.24 um |
| M2.f to M5.f | Metal2 to Metal5 | 10 um | 10 um | 0.6 um |
| TM2.bR | TopMetal2 outside IND | 5 um | 50 um | 5 um |

The script prints these figures as it runs and ends with `rules pass`, `rules fail` or `rules cannot run`. Each violation is listed with its position in um.

| Figure | Meaning |
|---|---|
| nplus_areas, substrate_ties | merged N+ areas and ties in the cell |
| lu_b_um | largest distance from a point of N+ area to the nearest tie |
| metal1_shapes to topmetal2_shapes | merged shapes on each metal layer |
| m1_e_um to tm2_br_um | least space beside a wide line over a run above the bound, searched up to twice the space bound, or none |

The exit status is 0 when every rule is met and 1 on any violation. It is 2 when the check cannot run: a missing or unreadable file, a missing top cell, no N+ area, or no shapes on a layer that the cell must contain. Those layers are given with `--expect` (Metal1 by default), and any other empty layer is reported as not measured. `--list` prints the layer numbers and bounds, which the tests compare with the kit's layer properties and rule values.

## Open items

signoff/pending lists what is not met, with the reason, and `make check` prints it at the end of every run:
- The channel bench's runs kept within the plan's 40 s of one core in the run named under Results (39.0 s at most, stretch row run_cpu, which gates nothing), but the rejection bench's 30 kHz runs took up to 47.0 s, and under other load the channel runs took up to 65.0 s. The 2 us step is the largest that keeps the 2f ripple within 2 % of a 1 us run.
- doc/conditions.md has not been written again since commit 31e446d (tables).
- With all five cells extracted, the operating point at tt reaches NaN in the model bench's preamp run and in the preamp loop at 1 and 2.5 kOhm, and the modes bench stops at an ENQ edge at tt and fast_hot. Those rows stand in the list with what was found of the cause (doc/failures.md), and the two planted faults judged on them cannot be judged. At slow_cold every mode row is met.
- The channel oscillates on REFCM when 12 fF or more couples VDA into NREF. The drawn bias cell keeps that coupling at 0.6 fF, but the capacitor that would give wiring above the cell a margin is not drawn (refcm_coupling).
- The whole check took 34.5 minutes on 8 cores, against the 25 minutes that the drawn cells are to keep (ci_time).

Every review item of doc/design_review.rst has its fix.
