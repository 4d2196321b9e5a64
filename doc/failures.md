# Design failures

Each note gives the failure as it was met, its cause and the fix. Figures come from the block benches run while each cell was designed, unless a channel bench is named.

## Bias

**Mirrors out of saturation hot, again.** With the levels judged at IBIAS 5 % low, the PMOS mirror devices MP1, MP3, MP5 and MP7 had -0.09 to +0.6 mV of saturation margin at fast_hot and the NMOS mirrors 19 to 25 mV (linearity bench, margin_bias_mv). The self-biasing resistors R1 and R2 were rhigh, whose I·R drop falls by a fifth at 105 C. They are now 40 kOhm of rppd, so with the V/R IBIAS their drop holds at 0.40 V, and the least bias margin is 74 mV at fast_hot.

**Input mirror out of saturation at fast_hot.** The self-biased cascode first used 30 kOhm of rhigh, and with fast resistors at 105 C its drop fell to about 0.18 V, so MN1 sat at Vds = 0.16 V. 40 kOhm keeps the drop at 0.25 V or more at every corner.

**Vov0 of M1/M2 short by 60 mV.** VCMI was first set as the replica plus 0.44 V, on the idea that the replica carries 0.06 V of overdrive. The multiplier was sized for the replica plus 0.50 V, and 0.44 V raised its nonlinearity to 1.3 to 1.5 %. R3 is now 50 kOhm, and the levels VDA, REFCM and VREFO were trimmed to 85 kOhm, 130 kOhm and 100 kOhm at the same time.

## Multiplier

**One core missed the 2 % nonlinearity limit.** A single core gave 5.9 % of full scale at tt, almost all of it a V12·V34² term. The term comes from the vertical-field mobility reduction of M3-M8, so longer PMOS channels (4.2, 8 and 12 um) only reached 5.5 %. A second core with both ports inverted (M11-M20, half-size devices, summed at OP/ON) cancels it, and the grid now gives 0.8 to 0.9 % with ideal levels and 0.3 to 1.45 % with the bias cell (linearity bench).

**DA sat far from VDA.** With a W/L 1 sensing pair the regulator ran unbalanced, DA sat at 1.11 V at rest and moved 0.3 V over the grid, and M3 came close to leaving saturation. A wide 10/1 pair in weak inversion, against four fingers on the VDA side, holds DA within 0.81 to 0.95 V.

**Regulator loops oscillated.** With 0.6 pF on DA the loops crossed at 9 to 35 MHz with negative margin, and 5.4 pF alone gave 49 degrees because of the SA and tail-gate poles at the low-current grid corner. A 7.35 pF cap_cmim with 3.1 kOhm in series (zero near 7 MHz) gives at least 61.8 degrees over the twenty loops (loop_multiplier bench).

**Output noise of 54 nV/rtHz.** Flicker noise of M1, M2, M11 and M12 at L = 2 um dominated at 10 kHz. L = 6 um brings the output noise to 36.8 nV/rtHz.

**Output devices at threshold at the grid corners.** With IBIAS from the V/R generator, the least overdrive of M4-class devices over the grid (x_min less the 0.4 V reference peak) was 15 mV at tt, 1.6 mV at slow_cold and 18.5 mV at fast_hot at 3.0 V, and -32 mV at slow_cold with IBIAS 5 % low (linearity bench, margin_x_mv). Vov0 = 0.50 V gives x_min = 1.5 x 0.3 = 0.45 V only in the square law, and the runs gave 0.415 V. R3 of the bias cell is now 58 kOhm, so Vov0 is 0.58 V and the least overdrive is 67 mV at every corner with IBIAS within 5 %. The tails keep at least 190 mV of saturation margin at 3.0 V.

## ota_fd and preamp

**Load noise of 33 nV/rtHz.** The first-stage loads were small devices driven from the CMFB diodes, and their 1/f noise was twice that of the input pair. The loads are now 66u/12u devices on their own diode, and the CMFB injects current into the first-stage outputs, which gives 15.9 nV/rtHz.

**Crossover of 2.7 MHz.** A 1.35 pF Miller capacitor was too large for a feedback factor of 1/21. 0.5 pF gives 6.8 to 7.3 MHz.

**Output common mode 63 mV off VCM.** The NMOS load feed ran at a different Vds from the tail, and the strong-inversion error pair had too little gm to take up the 1.2 % current error. A PMOS level shift, a weak-inversion error pair and a two-unit feed bring the error to 0.4 to 1.4 mV.

**Level-shift device off.** Its gate was drawn on its own source, so NB collapsed. The saturation table of the dc bench showed it.

**Common-mode margin of 55 degrees at fast_hot.** The gate capacitance of the error device against 0.1 pF sense bypass capacitors put a pole-zero pair near crossover. 0.3 pF bypass capacitors restored 67 degrees in the block bench.

**Common-mode margin of 48.8 degrees in the channel.** The block bench held VCM with an ideal source, while in the channel VCM is VCMI from the bias cell, a 50 kOhm node. The gate capacitance of the CMFB pair moved it with the loop. A 4 pF cap_cmim on VCMI in the bias cell gives 61.2 to 69.0 degrees (loop_preamp_cm bench).

**Singular first Newton step.** A short 2 kOhm nulling resistor (rppd 1u by 7.4u) made the first iteration singular at -40 C. Gmin stepping recovered, but a 4u by 30.5u resistor removes the warning.

**Stretch noise missed at fast_hot, met at the first recorded attempt.** The channel gave 27.5 nV/rtHz at fast_hot against the 25 nV/rtHz stretch row (noise bench). At 10 kHz the input pair M1/M2 contributed 14.5 nV/rtHz, two thirds of it flicker noise, and the loads M3/M4 another 9.3 nV/rtHz, also mostly flicker. An 80 uA larger tail only brought the channel to 26.7 nV/rtHz, because flicker noise does not fall with current. Three times the gate area at the same current did better: M1/M2 at 720u by 2u, M3/M4 at 198u by 12u, and M17 at 72u by 12u to keep the mirror ratio. With an extra 40 uA of tail as well, the preamp margin fell to 45 degrees, so that variant was dropped. Without the extra tail, 22u by 22u Miller capacitors (0.73 pF) brought the margins back to at least 61.6 degrees (differential) and 64.3 degrees (common mode) at tt, slow_cold and fast_hot. That variant gave 19.2, 15.7 and 24.4 nV/rtHz at the three corners, run on a copy of the netlist (noise, loop_preamp and loop_preamp_cm benches). At the ss_hot_bcs crossing it still gave 26.2 nV/rtHz, because there the lowpass input resistors R3 dominate (19.1 nV/rtHz of the total). These sizes are now in ota_fd.sch. In the clean-clone check of a176cc5 the noise bench gives 19.24, 15.67 and 24.37 nV/rtHz at tt, slow_cold and fast_hot, and the preamp margins are at least 61.6 degrees (differential, slow_cold) and 64.3 degrees (common mode, fast_hot).

**Differential loop at 36 degrees with a 2.5 kOhm source.** With both multipliers loading XP and XN, loop_preamp read 36.4 to 38.6 degrees at 2.5 kOhm per side and 53.4 to 53.8 degrees at 1 kOhm, because the source and the pair's 3.3 pF input capacitance add a pole below crossover. A 0.3 pF cap_cmim across each R2 cancels it with a zero near 11 MHz, which gives 70.8 degrees at fast_hot with 2.5 kOhm, and adds about 0.05 degrees of lag at 10 kHz.

**Noise cost of the tail cut.** Cutting the input tail from 100 to 40 uA, as planned, raised the preamp's own noise at fast_hot from 15.26 to 19.27 nV/rtHz, which would have put the channel near 27 nV/rtHz against the 25 nV/rtHz stretch. Since the pair was enlarged, its thermal noise outweighs its flicker noise, so the plan's figure of 0.8 nV/rtHz for 80 uA no longer held. Halving the NB feed and CMFB tail as well (tail 40 uA) still gave 17.5 nV/rtHz with 55.1 degrees of margin. The tail now gives up 40 uA (60 uA left), the NB feed and CMFB tail 22 uA between them, and the loads M3 and M4 are 234u/24u, so the preamp draws 280 uA at tt and the channel reads 24.73 nV/rtHz at fast_hot (noise bench in the clean-clone check of 354d398).

## ota_se and lowpass

**Phase margin of 27 degrees.** A 20 kOhm nulling resistor put the Miller zero near 2 MHz, so the loop gain flattened and crossed at 18 MHz. 6.5 kOhm, a little above 1/gm of the second stage, gives 71 to 92 degrees.

**Lowpass noise of 87 nV/rtHz.** The plain NMOS mirror load was in moderate inversion and added 28 nV/rtHz per side. 20 kOhm source degeneration, and the input pair bulk on VDD to leave room for it, fixed that part.

**Lowpass noise still 79 nV/rtHz.** The input pair thermal noise dominated the amplifier share. A 30 uA tail and a 240 um pair give 77.8 nV/rtHz.

**Systematic offset of 0.64 mV.** The degenerated load held one drain near 1.2 V while the other sat at the second-stage Vgs. A narrower second stage and less degeneration bring it to 0.36 mV, which still puts OUT 4.8 mV below VREFO at tt (0.15 mV referred to the bridge). It is not removed.

**VREF leg shortened by the divider resistance.** A 1.95 MOhm R4 on the VREF side, meant to absorb the 50 kOhm Thevenin resistance of the VREFO divider, put OUT 31 mV above VREFO. The divider drop moves VREFO itself, and OUT follows the node it is given, so both legs are 2 MOhm.

**Corner parameters lost in command benches.** The loop benches read the bench sources after the corner's header, so a deck default such as the 2 pF load overrode the value of a run's point, and a 20 pF run printed the 2 pF margin (83.5 degrees). loop.tcl and gain.tcl now repeat the header's parameters after the deck, and the 20 pF run gives 43.1 degrees at tt.

**Loop margin read 5 degrees high.** Voltage injection alone at the amplifier gate overstated the margin, because the 480 um² gate is not a high impedance against the summing node near 5 MHz. Every loop bench combines voltage and current injection.

**Phase margin of 3 degrees after the current cut.** With both paths the supply current was 1.192 mA at tt, so ota_se's output stage went from 60 uA to 7.5 uA with the compensation unchanged. The old 6.5 kOhm RZ was then below 1/gm of MN6 (about 10 kOhm), so the Miller zero moved into the right half plane and loop_lowpass read 3.0 degrees at tt. Raising RZ alone gave 57.6 degrees at fast_hot, where X fell to 0.54 V and took MN4 out of saturation, and a narrower MN6 at 2 um length read -12.7 to 32 degrees there because RZ was again below its 1/gm. MN6 is now 6u/1u, RZ 20.6 kOhm and CC 7.9 pF, which gives 73.0 to 81.2 degrees, and the amplifier draws 44.3 uA at tt with the 30 uA input tail kept.

## Channel

**I/Q gain match read -2.12 %.** The first gain_match row held the mean and 3 sigma of G_Q/G_I less one within 2 %, and a run on the working tree just before 354d398 gave -2.117 % at tt. The mean of -1.04 % is the fixed tan(45 deg - lag) term of the 45 degree input, which the crosstalk rows already judge, and the spread alone is 0.36 % sigma (1.08 % at 3 sigma). The row now judges sigma at most 0.666 %, which is the 3 sigma of 2 % that the quadrature plan asks for.

**Gain 1.61 times typical with the films skewed.** With R3 all rhigh the gain goes as rppd²/rhigh, so rppd at its high and rhigh at its low sheet value (the kit's res_wcs and res_bcs figures) gave 1.606 times typical, and the opposite skew 0.640 (gain_skew bench at tt, 27 C, 3.0 V, on the first lowpass). R3 is now 54.6 kOhm rhigh in series with 101.4 kOhm rppd, which gives 1.23 to 1.27 and 0.77 to 0.79 times typical from -40 C to 105 C at 3.0 V (gain_skew bench) and keeps part of the temperature compensation.

**Transient runs over 40 s of one core.** With the quadrature path in, every transient bench simulates about 60 % more devices. At a 1 us step the channel bench took 57 to 76 s per run at tt. A 2 us step keeps the DC within 4e-7 of the 1 us run, because the step limits the run and not the accuracy, and cut a run to 39 to 50 s (the same deck varied that much with the host's load). The cut-down lowpass amplifiers then tripled the rejected time steps (141 to 435 per run), and the runs went back to 55 to 82 s (channel bench in the clean-clone check of 354d398). A 3 or 4 us step cuts another 20 to 30 % but reads the 2f ripple 4 to 7 % low against the 1 us run, while 2 us reads it 1.7 % low. The step stays at 2 us, and the stretch row run_cpu is printed as missed and listed in signoff/pending.

**Excitation-first run stopped with a fixed IBIAS.** In the table run at slow_cold with a fixed 9 uA into IBIAS, the channel bench's run with the bridge excitation up before VDD stopped at 45 us with "timestep too small" on the node between the bench's IBIAS current source and its meter, while VDD was at 2.72 V. The rig drives IBIAS from an ideal current source with only 10 MOhm beside it, so the node has no capacitance of its own. A reproduction of that run with 1 pF from IBIAS to ground, as a generator and its wire would have, ran through 200 us. The fix is not yet in the rig, because it moves the start-up of every bench, and `make tables`, which reads its gains from the channel bench, cannot finish until it is. The V/R IBIAS of the specification converges at every corner (latch row).

## VREFO follower

**Follower current above its budget.** The plan gives the follower 60 to 100 uA, and as a plain ota_se it drew 104 uA at tt, 95 uA at slow_cold and 114.5 uA at fast_hot (channel bench, supply current with and without the follower). ota_se takes 10, 30 and 60 uA from its IB, and the mirror errors and the 10 MOhm IBIAS path add about 4 %. With the quadrature path in, the channel drew 1.192 mA at tt, so the follower became a cell of its own (follower.sch) with a 5 uA IB, a 10 uA tail and a 5.5 : 1 output source. It draws 44.3 uA at tt and keeps 30.1 uA of output source at fast_hot with IBIAS 5 % low, where the 100 kOhm load takes 19.5 uA.

## Multiplier layout

**VDD shorted to the substrate.** The IB diode MB was placed at a fixed offset, and its n-well took in the p+ guard ring of the zero resistor RZC. MB is now placed after the zero resistor.

**Most vias without a cut.** Vias were centred on Magic's label boxes, which lie 2.5 nm off grid, and the rounding in microns left them 0.195 um wide, too small for a cut, so LVS found most nets open. The script now gives Magic its coordinates in internal units of 5 nm and snaps every via to the grid.

**Extraction hung.** ext2spice looped on an infinite coupling capacitance between VDD and TA. It went away with the Metal3 end-cap and spacing fixes below, and the exact pair of shapes was not found. The cell is now made DRC clean before it is extracted.

**Metal2 area (M2.d).** The generator's gate pads on 0.5 um gates are 0.08 um2. The script adds 0.4 um of Metal2 beyond each of them.

**End caps (M3.c1, V*.c1).** Lines ended flush with their vias. Each line now runs 0.06 um beyond its via, with 0.42 um pads at via stacks.

**CSA to CSD split in LVS.** A well tie went to a bus below its row and the sources to a bus above, and nothing joined the two. The tie now goes up to the sources' bus, and the script stops on any net whose buses no channel joins.

**Rail vias without an end cap (V2.c1).** The first rail junctions put a three-by-two array of Via2 cuts on every bus that a supply channel meets, and on the regulators' 0.3 um supply buses the outer cuts stood at the bus end, 18 of them without Metal2 end cap. The array now goes only on a rail, with a Metal2 patch over it, and a thin bus keeps its single via.


## Model and model bench

**Preamp lag read with the wrong sign.** The first model bench run stopped with "the preamp is not inverting with a lagging phase". For an inverting stage the lag is atan2(Im, -Re), and the script had negated both parts. With that fixed the preamp lags 0.08 degrees at 10 kHz at tt, and the model agrees with the transistors within 2.2 to 2.3 % at the three corners (model bench).

**Least-squares solver divided integers.** measure::solve gave wrong answers on a system of whole numbers, because Tcl divides integers as integers. Its own test found this. Every division now works in floating point.

**Model failure text lost.** When vvp stopped on a bad setting, the driver reported only "child process exited abnormally", because it checked the exit code before looking for the FATAL line. It now reports the FATAL line first.

**x one step behind the reference.** With the quadrature path in the model, an ideal channel gave -2.51 mV on OUTQ from a full-scale in-phase input, 0.63 % of the wanted output with no circuit cause. The lowpass sampled the product on the tick that updated x with a nonblocking assignment, so the product paired x from the step before with the reference of the current step: a lag of one 100 ns step, 0.36 degrees at 10 kHz. Each multiplier now samples its reference on the same tick, and the ideal channel gives 0.0000 mV each way (tests/model.test, gain-crosstalk).

**Preamp lag lost at the model step.** The magnitude and phase record read a bridge signal at 30 degrees back as 30.01 degrees, where the preamp's 3.4 MHz pole should lag it to 29.83. The recursion y = a y' + (1 - a) u follows a pole only for steps much shorter than its time constant: at 100 ns the preamp lagged 0.05 degrees at 10 kHz instead of 0.17, and at the records' 1 us step not at all. Each pole of the model now takes its bilinear form prewarped at the carrier, whose gain and phase at 10 kHz are the pole's own at any step. A 1 MHz pole now turns each path by exactly 0.01 of the other's output, and a 20 kHz pole gives 16.000 V/V (tests/model.test).

**Rest noise steeper than 1/f.** The transistors' density of OUT less VREFO with both carriers at rest falls 3.75 times a decade from 1 to 10 Hz and 3.70 times from 10 to 100 Hz at tt (noise bench), that is 14 times a decade in power where a 1/f term gives 10. A white density with a 1/f term cannot meet both decades. The flicker term's exponent is fitted with its level (1.15 at tt), and the sections are weighted for that exponent.

**Noise at 10 Hz from one second.** The first rest record lasted 1 s at a 1 us step, and its density from 5 to 20 Hz read 22.6 uV/rtHz against the .noise's 19.4, a miss of 16 % from five overlapping segments of 3 Hz bins. With both carriers at rest nothing runs at the carrier, so that record now takes a 10 us step for 10 s, and each figure of the records states its own spread.

## Multiplier schematic

**Committed notes not reproducible.** The Python writer no longer gave the notes in the committed multiplier.sch (6.9 kOhm and 3.2 kOhm against 6.8 and 3.1). A patch backup of the writer had been committed in its place and later deleted. The Tcl writer computes each note from the sizes with the kit's width offset, head resistance and capacitor edge terms, and it reproduces the committed values.

**xschem joins a pin anywhere along a wire.** In a trial sheet, one wire drawn across a MOS shorted its drain, bulk and source, and a lab= on a wire did not name the net. The writer now names internal nets with lab_wire tags. It checks every pin, label and wire end against the wires of other nets, and stops without writing if any of them touches one.


## Leaf schematics and their export

**PNG export through a virtual display hung.** xschem's PNG print needs an X display, and under Xvfb it did not return. `make schematics` now uses xschem's SVG print, which runs without a display, and renders the SVG with rsvg-convert.

**Free texts cut off.** Without X, xschem leaves free texts out of the bounding box of a selection, so the first prints cut off the size notes. scripts/schematic.tcl bounds each free text from its size and line count.

**Stray simulation folder.** Printing with the netlist flags -n -s made xschem write a simulations/ folder beside the sheet. The print rule no longer passes them.

## Datasheet plots

**Common-mode setting refused.** The first `make plots` run stopped on every input-range point, because signoff found no use of cm_shift in the preamp deck, which used it only inside the quoted expressions of its bridge sources. A DC source now carries VDD/2 plus cm_shift, and the bridge sources add half the signal to it.

**Four linearity folders.** The linearity bench also runs its points with IBIAS 5 % low and high, so the multiplier plot found four run folders where it wanted one. It now takes the folder at nominal IBIAS.

**Wake-up samples overwrote the run root.** The first `make plots` run with the wake-up curve drew it and then stopped at the input range ("left no run folder"), because the wake-up loop took its samples into a variable named out, the root of the runs, as the grid plot once did. The loop variable is now named sample.

**Grid output overwrote the run root.** The multiplier plot read each grid row into a variable named out, which also held the root of the runs, so the noise plot found no run folder. The grid column is now named output.

## Model records

**Model output noise below the .noise figure.** The first `make records` run from the model bench's parameters at tt gave 0.807 uV/rtHz near DC and 21.3 uV RMS to 1 kHz. That matched the preamp block's own 13.42 nV/rtHz within 7.2 and 1.9 %, but fell 25 and 29 % below what the channel's .noise input figure of 19.24 nV/rtHz gives, because the model's multiplier and lowpass are noiseless and the multiplier, lowpass and VREFO divider add the rest. The model bench now takes the preamp's noise density from the channel's noise deck, so the model carries the whole input noise at its preamp input, and prints the preamp block's own share beside it.

**Records marked as made from a changed tree.** The records, tables, plots and crossings scripts named their commit when their runs ended, so edits made meanwhile (to the README and to signoff/pending, which no run reads) marked three records as made "with uncommitted changes", and they were run again. Each script now names the commit before its runs start, and the documents are left out of that check.

## Modes

**Example pull too strong.** One sg13_hv_pmos of 0.5u by 150u, as a first pull-up, draws 0.32 to 0.42 uA at 3.6 V over the three corners, and one sg13_hv_nmos of 0.5u by 150u as a pull-down 1.06 to 1.46 uA, against 0.3 uA. Three 0.3u by 150u NMOS in series still gave 0.299 uA at slow_cold. The ENQ pull-up is two such PMOS in series (at most 0.213 uA) and the EN pull-down four 0.3u by 150u NMOS (at most 0.225 uA).

**VMID and VCMI floating while off.** With both ends of the VMID divider open, VMID floated at 1.70 to 1.73 V with EN low, and VCMI sat at 0.18 V, held by its threshold replica in subthreshold. Each now has a switch to VSS that closes with EN low.

**Wake-up run stopped at the IBIAS source.** The first wake-up run stopped when EN rose ("timestep too small" at ibias_sense): the bench's ideal current source met the pin switch with nothing to charge. The generator now has 1 pF of output capacitance in benches/sources.sp, as a real one has. It also lets the excitation-first run with a fixed 9 uA at slow_cold run through (see the channel note above).

**Mode edges as expressions of time.** With EN and ENQ written as B-sources whose levels were clipped functions of time, the ENQ toggle run stopped at its first edge ("timestep too small"), because the simulator did not see the corners. Each edge is now the corner of a pwl source, which scales a B-source that follows VDD.

**Resistor currents read as constants.** The first off-state runs read 8.4 uA from the bridge with EN low and with EN high alike. The @rbpa[i] vectors of the bridge arms held one value for the whole run. The rig now has a zero-volt meter in series with each input pin, and the off current from the bridge reads in nanoamperes.

**ENQ falling kicked VREFO.** At -135 degrees the first toggle runs moved the first cycle of OUT less VREFO by 8.1 mV (1.06 % of full scale, against 0.5 %). When ENQ fell, the clamp of the quadrature lowpass pulled OUTQ down through its 7.9 pF Miller capacitor, and the park switch then shared OUTQ's charge with VREFO at once, so VREFO fell by 0.44 V for about a microsecond, beyond what the follower's output source can carry. Each gate of the park switch now ramps through 1 MOhm of rhigh and 2 pF, about 2 us, so the follower carries the charge as it comes. The same edge then moved OUT by 0.35 mV (0.045 %) in a short check at tt.

**Toggle run stopped at slow_cold.** In the clean-clone check of 3ed3fff the modes bench stopped at slow_cold when ENQ rose in the -135 degree toggle run ("timestep too small" at the IBIAS source, 8.0004 ms), so no mode figure was taken at that corner. The bias cell then cut the quadrature mirrors by switching the cascode gate of MN16 and MN18 between IBIAS and VSS, so every ENQ edge reached the master reference. Those gates now stay on IBIAS, and a series PMOS in each quadrature leg (MP25, MP26, gate OFFQ) opens it instead. That alone did not clear the stop: the run still stopped 0.37 us into the 1 us ENQ edge, with ENQ at 1.10 V and OFFQ half-way down, now reported at EN. A short copy of the -135 degree run stopped at the same instant with itl4 = 100, with gmin = 1e-11, without rshunt, with trapezoidal integration, with the rhigh of the park switch replaced by an ideal resistor, with both pin pulls split into shorter devices, and with either pull removed. Copies that changed the circuit more (the series PMOS held on, the quadrature clamp removed, both pulls removed) ran through, which points at no single device, so the cause inside the solver was not found. With a 100 ns edge, as a logic output gives, it ran through, and the whole modes bench at slow_cold then met every mode row. Both mode pins now take that edge in benches/sources.sp.

## Leaf cell layouts

**ota_se input pair at half its width.** The first ota_se layout made 12 two-finger units of the input pair where 24 were needed, because its loop counted the fingers of one side only, and LVS found MP1 and MP2 at 120 um against 240 um. The loop now counts both sides.

**Lowpass margin lost to the drawn X node.** With the first ota_se layout extracted, the lowpass loop margin at slow_cold fell from 73.7 to 66.9 degrees (still above 55). A run with only the wiring capacitors of X removed gave 74.9 degrees, because the 116 fF on X forms a pole with RZ. An empty track now separates X from D1 in the pair and load rows, RZ sits beside the channel of X, and the pair's units share their drains, which halves the drain columns on X and D1. X fell to 73 fF and the margin came back to 71.4 degrees.

**Metal2 area on the rhigh heads (M2.d).** The 0.5 um wide rhigh segments of the ota_fd common-mode sense have heads under the Metal2 minimum area, 8 violations in the first ota_fd layout. Each head now has a Metal2 pad.

**X1 and X2 coupled.** In the first ota_fd layout the two first-stage outputs ran on neighbouring tracks, with 133 fF between them, which loads the first stage twice over in the differential mode. VSS now runs between them in the load rows and an empty track in the input rows, and the coupling is 31 fF. An empty track in the supply row also brought the IB coupling of OP and ON from 14 and 22 fF to 14.0 and 16.9 fF.

**Operating point lost with ota_fd extracted.** With the first ota_fd layout the channel's DC point failed at tt, with gmin and source stepping. Magic gave the first dummy whose terminals all sit on one node that node's whole Metal1 area as its source junction (as = 376 um², ps = 2.57 mm on TAIL), and with that junction zeroed by hand the point converged. The input-row dummies now sit on VDD in wells of their own, 2 um from the TAIL well, where such a junction does no harm.

**Loop benches named their break points.** benches/loop_preamp.tcl broke the loop at the instances XR5 and XR6, which an extracted ota_fd renumbers, so the preamp loop rows could not run on it. It now finds each output resistor by its pins, as the multiplier's loop bench finds its sensing transistors, through one procedure in scripts/loop.tcl.

**Metal area in the bias cell (M1.d, M2.d, M2.a).** The first bias layout had 8 M1.d, 80 M2.d and 8 M2.a errors: the rppd heads, the contacts of the 0.3 and 0.5 um wide pulls and the gate pads of gates under 0.5 um (MP24, MN31) were under the metal minimum area or width. The heads now have Metal2 pads, the long pulls outward tabs, and the short gates wider pads.

**Channel oscillating on REFCM.** With the first bias layout extracted, the channel at tt oscillated at about 7 MHz, with REFCM and NREF swinging 1.8 V peak to peak, and its run was stopped after 27 minutes. 18.5 fF between the neighbouring VDA and NREF buses closed a loop from REFCM through the carrier sources into the multiplier's Y inputs, its regulators, VDA, and back through NREF. The same capacitor added to the schematic made it oscillate too: 3 and 8 fF stayed stable, 12 and 18 fF oscillated. The tracks now keep VDA five tracks and a supply bus away from NREF, with 0.6 fF left, and the extracted channel is stable at every corner (REFCM ripple 0.34 to 0.71 mV in start-up runs by hand). A 2 pF capacitor from VDA or from REFCM to VSS kept the schematic with 18 fF stable in a run by hand, and is not yet drawn, so the margin against wiring above the cell stays thin (signoff/pending).

**Operating point lost at tt with every cell drawn.** In the clean-clone check of 6bf3c80, the first with all five cells extracted, the operating point at tt failed ("timestep too small", trouble with node en) in the preamp block run of the model bench, in loop_vrefo at every IBIAS scale, in loop_preamp at 1 and 2.5 kOhm, and 22 us into the first run of the modes bench. slow_cold and fast_hot ran through and met every row there. EN is only the first node in ngspice's list: the failing runs end with every node at NaN. Copies of the loop_vrefo run (57 s each) showed how it arises:
- With the extracted bias or the extracted follower put back to its schematic, it converged. With the bias cell's junction areas left to the model, it converged too, but not with any half or sixth of them, so no one device is the cause.
- Newton's first iterations from the zero start reached NaN. gmin stepping and source stepping then each stopped short (below), and ngspice's pseudo-transient fallback, which starts from where they left off, failed too. Before the NaN, ngspice reported internal nodes of the kit's poly resistors (the follower's and lowpass's RZ, the lowpass input resistors) beyond the model's vmax. Single kit devices gave finite currents up to 1e6 V and failed at 1e9 V, so the iterations had run away by orders of magnitude.
- The pseudo-transient method alone, from the zero start, reached the operating point in every failing run, but it left OUT 0.11 V from VREFO in loop_vrefo and failed in the model's DC sweep, since ngspice takes its state after 10 us as the point. It is not used.
- KLU in place of Sparse converged, with 3.7 times the Newton iterations in a channel run. A pivot threshold of 1e-2 in place of 1e-3 converged with the same iterations and the same output to 1 uV; a nodeset of EN and ENQ converged only in loop_vrefo.
With ngspice's debug output, dynamic gmin stepping in the failing loop_preamp run stalled at a gmin of 1.56e-7 S and source stepping at 54.19 % of the supplies, before the pseudo-transient fallback failed from there. A DC sweep of VDD from zero in 10 mV steps, with the bridge common mode held at 1.65 V, reached the operating point: the preamp outputs followed VDD up to 2.49 V and dropped to 1.07 V at 2.50 V, where the common-mode loop took hold. A nodeset of XP and XN at 1.2 V did not help.

The channel's configuration now sets pivrel=1e-2, and simulates each cell with its parallel fingers merged (below). In the clean-clone check of af706f5, with both, loop_vrefo converged at tt at every IBIAS scale, while loop_preamp at 1 and 2.5 kOhm and the model's preamp run still reached NaN at tt. The modes bench stopped at tt and at fast_hot 4.00003 ms into its -135 degree toggle run, 30 ns into the falling ENQ edge. Those rows stay in signoff/pending. Which runs fail moves with any change to the netlist, the threshold or the edge: the slow_cold modes run with a 1 us ENQ edge, which stopped before, now runs through and meets every mode row, and a 33 s copy of the tt stop at the falling ENQ edge ran through with any one cell put back to its schematic, with a 10 ns or a 1 us edge, or with 1 pF on QS1, but stopped alike with the default pivot threshold or with trapezoidal integration. The mode-pin edge of the bench stays at 100 ns, as from a logic output.

**ENQ pull-up joint, tried and not kept.** At the stop on the falling ENQ edge, the joint QS1 between the two 0.5u/150u pull-up PMOS had risen from 3.30 V to 3.46 V in 30 ns, above VDD, the largest move of any node but the pin's own; no node was outside -0.6 to 3.9 V. A single 0.5u/300u device, with no joint, passed DRC, LVS and the bias rows, but the modes bench then stopped at tt on the rising ENQ edge (8.00003 ms) and at fast_hot on the falling one as before. The joint is not the cause, and the pair stays.

**Channel runs three times slower with the cells drawn.** Magic writes each finger of a kit transistor as a device, so the five extracted cells carried 769 transistors against 170 on the schematics, and a channel run took 139 to 204 s of one core. The CPU time goes into evaluating the PSP model, not into the wiring capacitors. scripts/reduce.tcl now merges fingers with the same nets and sizes into one device with m fingers before the channel simulates them (make pex), keeping every capacitor. The kit scales a device's mismatch with the root of m·w·l, so the merged device keeps its fingers' spread. The merged cells carry 198 transistors, and a 3 ms channel run at tt took 19.3 s in place of 62.9 s, with OUT the same to 8 uV and the supply current to 0.06 uA.