# lahar-demod

lahar-demod is a lock-in readout channel for an AC-excited resistive bridge, built on IHP SG13G2 with sg13_hv MOS devices, rppd and rhigh resistors and cap_cmim capacitors. It turns a 10 kHz bridge signal of up to 20 mV peak into a DC output proportional to its in-phase part. A 26 dB fully differential preamplifier feeds a square-rooting four-quadrant multiplier, which multiplies the signal by a 400 mV peak reference sine. An active-RC low-pass with a 1 kHz corner keeps the DC part and drives one output. Because the demodulator is a square-law multiplier rather than a switch, odd carrier harmonics are rejected instead of passed at one third.

```
 bridge ──INP/INN──► preamp ──XP/XN──► multiplier ──OP/ON──► lowpass ──► OUT (2 pF)
 (1 kOhm arms)       26 dB, CMFB       two cores, V12·V34    1 kHz       VREFO
 reference ─REFP/REFN───────────────────►─YP/YN┘
 IBIAS ──► bias ──► IB_PRE, IB_MUL, IB_LPF, IB_REF, VCMI, VDA, REFCM, VMID ──► follower ──► VREFO (2 pF)
```

The nominal conversion gain is 40 V/V: OUT moves by 40 mV, relative to VREFO, for each millivolt of in-phase peak amplitude at the bridge.

## Results

Every figure below comes from the schematic (transistor netlists from xschem, with estimated wire loads). No figure comes from an extracted layout or from the model yet, because neither exists. The run behind each figure is the full `signoff run signoff/lahar.toml` that `make check` made in a clean clone of commit 77bfa0e, whose verdict was SIGNOFF OPEN with only the model row open. The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, slow passives) and fast_hot (ff, 3.6 V, 105 C, fast passives).

| Row | Limit | Worst figure | Worst corner | From | Bench |
|---|---|---|---|---|---|
| Conversion gain at typical | 36 to 44 V/V | 39.09 V/V | tt | schematic | channel |
| DC from a 90 degree input against the in-phase DC | at most 10 % | 0.53 % | fast_hot | schematic | channel |
| Supply current at 3.3 V, 27 C | at most 1.0 mA | 0.704 mA | tt | schematic | channel |
| 2f output ripple at full scale (reported) | none | 73.8 to 78.2 mV peak to peak | all three | schematic | channel |
| Conversion gain against typical at the same temperature | 0.7 to 1.3 | 0.970 to 1.021 | fast_hot, 105 C, 3.0 V | schematic | gain |
| Typical conversion gain over temperature (reported) | none | 31.6 to 46.9 V/V | 105 C to -40 C | schematic | gain |
| Rejection of a 20 mV peak 30 kHz input | at least 30 dB (stretch 40 dB) | 44.7 dB | fast_hot | schematic | rejection |
| Four-quadrant nonlinearity of the multiplier | at most 2 % | 1.45 % | fast_hot, 3.0 V | schematic | linearity |
| Input-referred noise at 10 kHz (.noise estimate) | at most 40 nV/rtHz (stretch 25) | 27.3 nV/rtHz | fast_hot | schematic | noise |
| Output offset referred to the bridge, 3 sigma of 20 samples | at most 3 mV | 1.32 mV | tt | schematic | offset |
| Phase margin, preamp differential loop | at least 55 deg | 75.4 deg | slow_cold | schematic | loop_preamp |
| Phase margin, preamp common-mode loop | at least 55 deg | 61.2 deg | fast_hot | schematic | loop_preamp_cm |
| Phase margin, lowpass loop | at least 55 deg | 72.1 deg | fast_hot | schematic | loop_lowpass |
| Phase margin, multiplier regulator loops (least of 20 loops at 5 grid points) | at least 55 deg | 61.8 deg | fast_hot | schematic | loop_multiplier |
| Model conversion gain against the transistor channel | at most 5 % | not measured | | | model (not built) |
| Gain with rppd high and rhigh low, against typical (project row) | 0.7 to 1.3 | 1.265 | tt, -40 C, 3.0 V | schematic | gain_skew |
| Gain with rhigh high and rppd low, against typical (project row) | 0.7 to 1.3 | 0.768 | tt, -40 C, 3.0 V | schematic | gain_skew |

The noise stretch row (25 nV/rtHz) is missed at fast_hot, where the preamp and multiplier gain that divides the later noise has fallen. It is met at tt (22.0 nV/rtHz) and slow_cold (18.3 nV/rtHz).

## Running it

Two commands do everything on a fresh machine, including the installation of the Debian packages that the project uses (tcl, make, patch). Run them from the repository root as root:

| What | Command |
|---|---|
| Run the channel at tt and print its figures | `bash scripts/setup.sh && make sim` |
| Run the tests and every signoff configuration | `bash scripts/setup.sh && make check` |

`make check` netlists the leaf cells, runs the Tcl tests and then `signoff run` on each configuration in signoff/, and ends with a line of the form `N passed, N failed`. A configuration counts as passed when signoff exits with 0, which it does for SIGNOFF PASS and SIGNOFF OPEN. The whole check takes about 8 minutes on 8 cores.

The project needs these tools on the machine, outside the package manager: ngspice 45 with the kit's OSDI models, xschem, the klayout module of the Python at `$PYTHON_EXE` (default /opt/eda/bin/python3), and `signoff`, the sign-off command of this workplace. The kit is read from `$PDK_ROOT/ihp-sg13g2`. `signoff` judges every row of the specification from the project's benches, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| INP, INN | input | bridge signal, common mode VDD/2, up to 20 mV peak differential |
| REFP, REFN | input | reference sine, 400 mV peak differential about REFCM |
| REFCM | output | reference common mode, 1.30 V less one PMOS threshold, for the reference source to float on |
| IBIAS | input | 10 uA bias current into the pin |
| OUT | output | DC output, VREFO + 40 V/V times the in-phase bridge amplitude, drives 2 pF |
| VREFO | output | output reference, VDD/2 from a 2 x 100 kOhm divider buffered by a unity follower, drives 2 pF and 100 kOhm |

## Cells

Leaf cells are xschem schematics in xschem/, netlisted by `make netlist` into build/spice/. The levels above them are hand-written SPICE in spice/. multiplier.sch and ota_fd.sch are regular enough to be typed out by the scripts beside them (multiplier_sch.py, ota_fd_sch.py), which `make` reruns when they change. bias.sch and ota_se.sch are hand-written.

| Cell | Source | Contents |
|---|---|---|
| bias | xschem/bias.sch | self-biased cascode NMOS mirrors from IBIAS, a PMOS cascode branch, VCMI (NMOS threshold replica plus 0.50 V), VDA (0.85 V), REFCM (1.30 V less a PMOS replica), VMID divider with a 4 pF cap_cmim, IB_REF for the follower |
| ota_fd | xschem/ota_fd_sch.py | two-stage Miller, PMOS input, continuous-time CMFB with resistive sense and a PMOS error pair injecting into the first stage |
| multiplier | xschem/multiplier_sch.py | two square-rooting cores with inverted ports, summed into 6.8 kOhm rppd loads, four drain regulators that mirror their current into the PMOS tails |
| ota_se | xschem/ota_se.sch | two-stage Miller, PMOS input, degenerated NMOS mirror load |
| preamp | spice/preamp.spice | ota_fd with R1 = 2 kOhm and R2 = 50 kOhm rppd per side |
| lowpass | spice/lowpass.spice | ota_se with R3 = 54.6 kOhm rhigh plus 101.4 kOhm rppd, R4 = 2 MOhm rppd and C4 = 80 pF cap_cmim per side |
| lahar | spice/lahar.spice | the channel, with 500 kOhm rhigh from REFP and REFN to REFCM and an ota_se unity follower from VMID to VREFO, which also drives the lowpass reference leg |

The multiplier departs from a single core. One core left a V12·V34² term from mobility reduction worth 5.9 % of full scale, so a second core with both ports inverted is summed at OP/ON, as the architecture allows. R3 is split between rhigh and rppd so that the gain stays within 30 % of typical when the two resistor films move apart (gain_skew bench). doc/design_review.rst lists the review findings and their fixes, and doc/failures.md every design failure met.

## Benches

Every bench instantiates the bias cell, so VCMI, VDA, REFCM and VREFO move with the corner. The bridge is a bench model with 1 kOhm arms about VDD/2, the reference comes from two 0.2 V peak sines floating on REFCM through 1 kOhm each, and IBIAS is 10 uA with 10 MOhm in parallel. OUT and VREFO are each loaded with 2 pF, as the converter that reads them. Transient benches run 80 carrier cycles (8 ms) and average over the last 40. Every run uses `rshunt=1e12` (1 TOhm from every node to ground), because without it the operating point at -40 C fails on the nodes between series poly resistors. Where gmin and source stepping still fail (the preamp at slow_cold), ngspice reaches the operating point by its pseudo-transient method. The scripts accept that only when ngspice reports it finished, and the loop benches then check the operating state before judging a loop.

The CPU time below is the wall time of the single-threaded runs in a full signoff run of commit ae20a06 on a loaded 8-core machine. The gain_skew bench gained its temperature points later, and its figure is a single `signoff sim` of that bench. The loop_vrefo and vrefo_load figures also come from single `signoff sim` runs.

| Bench | Kind | Runs | CPU time |
|---|---|---|---|
| channel | deck with supply ramp, 3 transients | 3 corners | 137 s (16 s a transient) |
| gain | Tcl command, 4 transients | 18 points | 1109 s (15 s a transient) |
| gain_skew | Tcl command, 6 transients | tt at -40, 27 and 105 C, 3.0 V | about 90 s a point |
| rejection | deck, 4 transients | 3 corners | 194 s |
| offset | deck, 2 transients | 20 mismatch samples at tt | 632 s |
| linearity | deck, 17 x 17 dc grid | 6 points | 20 s |
| noise | deck, .noise at 10 kHz | 3 corners | 4 s |
| loop_preamp, loop_preamp_cm | Tcl command, Tian's double injection | 3 corners | 16 s and 15 s |
| loop_lowpass | Tcl command | 3 corners | 4 s |
| loop_multiplier | Tcl command, 4 loops at 5 grid points | 3 corners | 74 s |
| loop_vrefo | Tcl command, follower loop with 100 kOhm and 2 pF on VREFO | 3 corners | 4 s |
| vrefo_load | deck, 2 transients without and with 100 kOhm on VREFO | 3 corners | 32 to 40 s |

The measurement scripts in scripts/ are Tcl: measure.tcl holds the cycle average, ripple, k·x·y fit, rejection, phase margin and crossover, the typical-corner header and the ngspice log check. The tests in tests/ feed them signals with known answers, swapped inputs and broken files, and run the loop script on a textbook loop through ngspice. tests/rules.test writes small GDS cases with known answers from tests/cases/rules/writer.tcl into build/tests/rules, one on each side of every bound of the layout rules below.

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

signoff/pending lists what is not built or not met, with the reason: the real-number model and its row, the multiplier layout with its layout fault and rule checks, the model fault, and the crossing runs. The datasheet and its plots are not written yet either.
