# lahar-demod

lahar-demod is a lock-in readout channel for an AC-excited resistive bridge, built on IHP SG13G2 with sg13_hv MOS devices, rppd and rhigh resistors and cap_cmim capacitors. It turns a 10 kHz bridge signal of up to 20 mV peak into a DC output proportional to its in-phase part. A 26 dB fully differential preamplifier feeds a square-rooting four-quadrant multiplier, which multiplies the signal by a 400 mV peak reference sine. An active-RC low-pass with a 1 kHz corner keeps the DC part and drives one output. Because the demodulator is a square-law multiplier rather than a switch, odd carrier harmonics are rejected instead of passed at one third.

```
 bridge ──INP/INN──► preamp ──XP/XN──► multiplier ──OP/ON──► lowpass ──► OUT (2 pF)
 (1 kOhm arms)       26 dB, CMFB       two cores, V12·V34    1 kHz       VREFO
 reference ─REFP/REFN───────────────────►─YP/YN┘
 IBIAS ──► bias ──► IB_PRE, IB_MUL, IB_LPF, IB_REF, VCMI, VDA, REFCM, VMID ──► follower ──► VREFO (2 pF)
```

The nominal conversion gain is 40 V/V: OUT moves by 40 mV, relative to VREFO, for each millivolt of in-phase peak amplitude at the bridge. IBIAS is the sensor chip's V/R current, a reference voltage over rppd of the same film, so that every level of the channel is a ratio of rppd resistors.

## Results

RESULTS_HERE

## Running it

Two commands do everything on a fresh machine, including the installation of the Debian packages that the project uses (tcl, make, patch, python3). Run them from the repository root as root:

| What | Command |
|---|---|
| Run the channel at tt and print its figures | `bash scripts/setup.sh && make sim` |
| Run the tests and every signoff configuration | `bash scripts/setup.sh && make check` |

`make check` netlists the leaf cells, draws the multiplier, runs the Tcl tests and the layout rules, and then `signoff run` on each configuration in signoff/. It ends with a line of the form `N passed, N failed`. A configuration counts as passed when signoff exits with 0, which it does for SIGNOFF PASS and SIGNOFF OPEN. CHECK_TIME_HERE

The project needs these tools on the machine, outside the package manager: ngspice 45 with the kit's OSDI models, xschem, Magic, netgen, KLayout, the klayout module of the Python at `$PYTHON_EXE` (default /opt/eda/bin/python3), and `signoff`, the sign-off command of this workplace. The kit is read from `$PDK_ROOT/ihp-sg13g2`. `signoff` judges every row of the specification from the project's benches, DRC and LVS of the drawn multiplier, and the planted faults. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

These targets are not part of `make check`:

| Target | What it does |
|---|---|
| `make layout` | draws build/gds/multiplier.gds with Magic (never committed) |
| `make layout-png` | renders doc/multiplier_layout.png from that GDS |
| `make rules` | measures LU.b and the wide-line spacing on the GDS (also run by `make check`) |
| `make crossings` | runs the shortest benches at the crossings and writes doc/crossings.md |
| `make tables` | writes the operating-condition tables of doc/conditions.md |

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| INP, INN | input | bridge signal, common mode VDD/2, up to 20 mV peak differential, 500 Ohm per side at the design point |
| REFP, REFN | input | reference sine, 400 mV peak differential about REFCM |
| REFCM | output | reference common mode, 1.30 V less one PMOS threshold (about 0.55 V), a weak output that sinks 10 uA, for the reference source to float on |
| IBIAS | input | 10 uA into the pin at typical sheet resistance, a V/R current of the rppd film (1.30 V over 130 kOhm) within 5 % |
| OUT | output | DC output, VREFO + 40 V/V times the in-phase bridge amplitude, drives 2 pF |
| VREFO | output | output reference, VDD/2 from a filtered 2 x 100 kOhm divider buffered by a unity follower, drives 2 pF and 100 kOhm |

IBIAS must track the rppd film. With a fixed 10 uA the levels move with the sheet resistance, and doc/conditions.md gives the gain and nonlinearity for a fixed 9, 10 and 11 uA. The conversion gain also depends on the bridge's own source resistance, since the preamp gain is R2/(R1 + Rs), and OUT and VREFO ring with loads above their specified 2 pF. doc/conditions.md gives both.

## Cells

Leaf cells are xschem schematics in xschem/, netlisted by `make netlist` into build/spice/. The levels above them are hand-written SPICE in spice/. multiplier.sch and ota_fd.sch are regular enough to be typed out by the scripts beside them (multiplier_sch.py, ota_fd_sch.py), which `make` reruns when they change, and which compute their device notes from the values (kit_values.py holds the kit's passive figures). bias.sch and ota_se.sch are hand-written.

| Cell | Source | Contents |
|---|---|---|
| bias | xschem/bias.sch | self-biased cascode NMOS mirrors from IBIAS with rppd bias resistors, a PMOS cascode branch, VCMI (NMOS threshold replica plus 0.58 V), VDA (0.85 V), REFCM (1.30 V less a PMOS replica), the VMID divider with a 4 pF cap_cmim, IB_REF for the follower |
| ota_fd | xschem/ota_fd_sch.py | two-stage Miller, PMOS input, continuous-time CMFB with resistive sense and a PMOS error pair injecting into the first stage |
| multiplier | xschem/multiplier_sch.py, layout/multiplier.tcl | two square-rooting cores with inverted ports, summed into 6.8 kOhm rppd loads, four drain regulators that mirror their current into the PMOS tails, with the dummies and finger splits of the layout |
| ota_se | xschem/ota_se.sch | two-stage Miller, PMOS input, degenerated NMOS mirror load |
| preamp | spice/preamp.spice | ota_fd with R1 = 2 kOhm and R2 = 50 kOhm rppd per side |
| lowpass | spice/lowpass.spice | ota_se with R3 = 54.6 kOhm rhigh plus 101.4 kOhm rppd, R4 = 2 MOhm rppd and C4 = 80 pF cap_cmim per side |
| lahar | spice/lahar.spice | the channel, with 500 kOhm rhigh from REFP and REFN to REFCM and an ota_se unity follower from VMID to VREFO, which also drives the lowpass reference leg |

The multiplier departs from a single core. One core left a V12·V34² term from mobility reduction worth 5.9 % of full scale, so a second core with both ports inverted is summed at OP/ON, as the architecture allows. R3 is split between rhigh and rppd so that the gain stays within 30 % of typical when the two resistor films move apart (gain_skew bench). doc/design_review.rst lists the review findings and their fixes, and doc/failures.md every design failure met.

## Layout

The multiplier is drawn by layout/multiplier.tcl, which places the kit's own Magic generators (sg13_hv_nmos, sg13_hv_pmos, rppd, cap_cmim) at positions computed from the device sizes at its top and wires them with straight metal. Those sizes must equal the ones in xschem/multiplier_sch.py, and LVS fails where they do not. `make layout` runs it in Magic and then adds the EXTBlock layer that Magic leaves out of rppd (layout/extblock.py). The cell is AREA_HERE.

![multiplier layout](doc/multiplier_layout.png)

| Group | Arrangement |
|---|---|
| M1, M2, M11, M12 | one row, two fingers each in the order A B C D D C B A, one dummy at each end |
| M3-M8, M13-M18 | one n-well per cell on its source node, each cell A B C C B A with end dummies, the four wells as a cross-quad with the two cores on the diagonals |
| M9, M10, M19, M20 | one n-well on VDD, fingers in groups of four in the order A B C D D C B A |
| R_L | two segments per load, A B B A between dummy resistors |
| regulators | one row above their compensation capacitors, the capacitors in one row at the bottom |

Every N+ row has substrate ties beside it, every well has its own tie, and every port is labelled on metal in the top cell. signoff/multiplier.toml (kind analog) checks the cell alone: DRC in the kit's KLayout deck, LVS against the schematic with its dummies, and the nonlinearity row on the netlist extracted with capacitance only. signoff/lahar.toml gives the multiplier its layout, so every bench of the channel simulates the extracted multiplier with the other cells as schematics.

The planted faults are patches that the fault check applies to a copy. tests/faults/strapped_copy_drain.patch moves the drain of M4 in the layout script from OP to ON, and tests/faults/crossed_copy_drains.patch crosses the drains of M4 and M5 in the schematic. LVS catches both.

## Benches

Every bench instantiates the bias cell, so VCMI, VDA, REFCM and VREFO move with the corner. benches/sources.sp holds the stimulus constants and the bias source, and every deck includes it. IBIAS comes from a bench-side V/R generator, 1.30 V over 130 kOhm of kit rppd mirrored into the pin with 10 MOhm in parallel, so it is 9.3 uA at slow_cold and 11.1 uA at fast_hot. The deck parameter ibias_scale scales it, and ibias_fixed=1 replaces it with a fixed 10 uA. The bridge is a bench model with 1 kOhm arms about VDD/2 (rbridge = 500 Ohm per side), the reference comes from two 0.2 V peak sines floating on REFCM through 1 kOhm each, and OUT and VREFO are each loaded with 2 pF, as the converter that reads them. Transient benches run 80 carrier cycles (8 ms) and average over the last 40. Every run uses `rshunt=1e12` (1 TOhm from every node to ground), because without it the operating point at -40 C fails on the nodes between series poly resistors. Where gmin and source stepping still fail (the preamp at slow_cold), ngspice reaches the operating point by its pseudo-transient method. The scripts accept that only when ngspice reports it finished, and the loop benches then check the operating state before judging a loop.

The linearity bench also prints the margins of the multiplier over its grid. Bench copies of the core devices sit on the same node voltages as the cell's devices and give their threshold and saturation voltage, which works on the extracted cell too. margin_x is the least overdrive of the output devices (x_min less the 0.4 V reference peak), margin_input, margin_drain and margin_tail the least saturation margins of M1, of M3 counted from its drain DA, and of the tails, and margin_bias the least saturation margin of the bias cell's mirrors and cascodes.

WALL_TIME_INTRO

| Bench | Kind | Runs | Wall time of the single-threaded runs |
|---|---|---|---|
WALL_TABLE

The measurement scripts in scripts/ are Tcl: measure.tcl holds the bench constants, the cycle average, ripple, k·x·y fit, rejection, phase margin and crossover, the typical-corner header and the ngspice log check, and runs.tcl the parallel runs of `make crossings` and `make tables`. The tests in tests/ feed them signals with known answers, swapped inputs and broken files, and run the loop script on a textbook loop through ngspice. tests/rules.test writes small GDS cases with known answers from tests/cases/rules/writer.tcl into build/tests/rules, one on each side of every bound of the layout rules below.

## Crossings

The locked corners leave out the crossings of the specification's ranges. crossings/lahar.toml includes the channel configuration and adds six corners: ss and ff at 3.0 V with typical passives at -40 C and 105 C respectively, ff with slow passives at -40 C, ss with fast passives at 105 C, and tt at -40 C and 105 C at 3.0 V. `make crossings` runs the linearity (with its margins), loop_multiplier, loop_preamp_cm, loop_lowpass, loop_vrefo and noise benches once at each of them, outside CI, and writes doc/crossings.md. CROSSINGS_HERE

## Layout rules

`make rules` measures two of the kit's rules, LU.b and the space beside wide lines, on build/gds/multiplier.gds (top cell multiplier). You can run the script on any cell with `$PYTHON_EXE scripts/rules.py FILE.gds TOP`. It is written in Python rather than Tcl because it needs KLayout's geometry engine (the klayout module) to read GDS and measure distances, and plain tclsh can do neither.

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

signoff/pending lists what is not built or not met, with the reason: the real-number model and its agreement row, the model fault, and the datasheet with its plots.
