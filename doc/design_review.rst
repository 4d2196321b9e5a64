Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it and were given only the specification and the plan. Each finding below was shown with a failing case, and the plan was fixed before any circuit was drawn. A second reading of the plan raised the case listed last, which was worked into the lowpass.

.. list-table::
   :header-rows: 1
   :widths: 30 8 35 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Multiplier outputs leave saturation at -40 C. With betap*R_L = 0.40 V, V(OP) at V12 = V34 = +400 mV reached 1.33 V (tt) and 1.41 V (slow_cold) against the 1.10 V limit of M4 and M8, and the square-law error was about 15 % of full scale.
     - serious
     - betap*R_L = 0.27 V at 27 C (R_L = 6.8 kOhm), so V(OP) peaks at 0.94 V at slow_cold and 1.03 V for fast transistors with high resistors at -40 C.
     - linearity bench at slow_cold, 3.0 V and 3.6 V (nonlinearity row), and the crossing run of the shortest benches
   * - Nominal conversion gain outside the 36 to 44 V/V window. K = 1.2 per volt with R3 = 200 kOhm gave 45.7 V/V.
     - serious
     - One design point with loading, G = 4 K R4/(R3 + R_L), with R3 set from the K of the first multiplier schematic.
     - channel bench at tt (function_typical row)
   * - OUT reaches the rails at -40 C. The gain follows mobility, so 20 mV gave 58 to 66 V/V and drove OUT to 0.11 V and 2.89 V at 3.0 V.
     - serious
     - R3 in rhigh and R4 in rppd, so R4/R3 rises with temperature and takes out most of the mobility drift. OUT is budgeted at VREFO +- 1.0 V at -40 C and ota_se is linear from 0.3 V to VDD - 0.3 V.
     - gain bench at -40 C and 3.0 V (gain_ratio row), channel bench at slow_cold (function_corners row)
   * - Noise closed only at tt. At fast_hot the preamp and multiplier gain that divides the later noise falls from 6.2 to 4.1, and the total reached 39 to 43 nV/rtHz.
     - serious
     - Budget made at tt and at fast_hot, with ota_fd held to 20 nV/rtHz differential at tt (34.6 nV/rtHz total at fast_hot).
     - noise bench at fast_hot (noise row)
   * - A one-stage PMOS-input regulator cannot reach the tail gate, which must sit between 1.96 V and 3.08 V while the amplifier output stops near 1.5 V.
     - serious
     - Each regulator is a PMOS-input transconductor whose output current is mirrored into its tail through a PMOS diode that shares the tail gate.
     - linearity bench at every corner, loop_multiplier bench
   * - Multiplier loop margin taken at one point. I_A runs from 8 to 44 uA over the grid, and a loop with 60 degrees at rest fell to 47 to 50 degrees at a grid corner.
     - serious
     - The DA and DB loops are measured at rest and at the four grid corners, at every corner, and the least margin is judged.
     - loop_multiplier bench (pm_multiplier row)
   * - Fixed common modes in the multiplier bench hide headroom faults, because REFCM moves from about 0.4 V to 0.8 V over the corners.
     - minor
     - Every bench takes VCMI, VDA, REFCM and VREFO from the bias cell at the same corner.
     - construction of every bench (each instantiates the bias cell)
   * - The gain goes as rppd squared over rhigh, and the two films can move apart. With rppd 10 % high and rhigh 10 % low the gain is 1.33 times typical before any MOS spread, while the kit corners move both films together and hide it.
     - serious
     - R3 is split between rhigh and rppd so that opposite film skews stay inside +-30 %, and a gain run with the films skewed both ways is kept as a row of the project.
     - gain_skew bench at -40, 27 and 105 C and 3.0 V, where OUT swings furthest (project rows gain_skew_rppd_high and gain_skew_rhigh_high)

Review of the first schematic
-----------------------------

The first channel schematic met every row, and was then driven as a user will (IBIAS as a parameter, loads and sources on VREFO and OUT, the bridge resistance swept). The plan's changes for those findings were read once more, which raised the last four cases.

.. list-table::
   :header-rows: 1
   :widths: 30 8 35 27

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Every level is IBIAS times an rppd resistor. At fast_hot and 3.0 V the nonlinearity rose from 1.45 % at 10 uA to 2.36 % at 9 uA, where M3, M6, M13 and M16 left saturation by 43 mV.
     - serious
     - IBIAS is the sensor chip's V/R current of the same rppd film, modelled in the benches by 1.30 V over 130 kOhm of kit rppd with a ±5 % generator error. Vov0 was raised to 0.58 V and the cascode bias resistors are rppd.
     - project rows nonlinearity_ibias and margin_* of the linearity bench at every corner with IBIAS 5 % low and high
   * - VREFO was the unbuffered 50 kOhm divider tap. The lowpass reference leg pulled it to 1.620 V, C4 coupled 33 to 44 mV peak to peak of 2f ripple onto it, and 100 kOhm at slow_cold put OUT below its 0.3 V limit.
     - serious
     - The tap (VMID) is filtered in the bias cell and buffered by a second ota_se as a unity follower in the lahar level.
     - loop_vrefo (pm_vrefo row) and the vrefo_load bench (project rows vrefo_shift and vrefo_ripple)
   * - OUT rings with a pin or probe load. At 20 pF the lowpass margin was 34.8 deg at fast_hot and 42.8 deg at tt.
     - moderate
     - None in the circuit, since OUT is specified into 2 pF for an on-chip converter. The margins at 10 and 20 pF on OUT and VREFO are recorded for the datasheet.
     - `make tables` (doc/conditions.md)
   * - The gain is R2/(R1 + Rs), so it depends on the bridge's own resistance (preamp gain 22.95 at 175 Ohm per side, 16.65 at 1 kOhm).
     - moderate
     - None in the circuit, since a larger R1 would cost the noise row. The gain against Rs is recorded for the datasheet.
     - `make tables` (doc/conditions.md)
   * - Vov0 also sets x_min = 1.5(0.5 s - 0.2), so at s = 0.9 the output devices reach -25 mV of overdrive.
     - serious
     - The V/R IBIAS holds s within the generator's ±5 %, and Vov0 is 0.58 V.
     - project row margin_x (least overdrive of M4-class devices over the grid, at least 50 mV)
   * - With s = 1.2 at slow_cold and 3.0 V, the window between M3's saturation and the tail's headroom was only 0.158 V wide.
     - serious
     - The V/R IBIAS keeps s near 1, and the margins are judged at the crossings.
     - margin rows at every corner, and the crossing runs of the linearity and loop_multiplier benches (doc/crossings.md)
   * - The bottom margin was counted from VDA, while M3's drain is DA, which the regulators hold 30 to 70 mV higher. The hand margin of 90 mV was 24 mV in the run.
     - serious
     - Margins are counted from DA. The linearity bench copies M3's terminal voltages onto a bench device and takes its vdss.
     - project row margin_drain
   * - LVS will compare devices that only one side has, since the layout holds dummies and split fingers and the schematic held CW1-CW9.
     - moderate
     - The dummies and finger splits are in the schematic, and the multiplier's wire loads left it once it was drawn.
     - the lvs check of signoff/multiplier.toml

Review of the signed-off channel and of the quadrature plan
-----------------------------------------------------------

The signed-off channel was read by three reviewers (netlists and waveforms with short runs, the drawn multiplier and its extraction, the model and the measurement code with known answers and changed copies), and the plan for the quadrature path and the drawn cells was then checked by hand. The items are numbered as in that review.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - Item
     - Failing case
     - Fix
     - Covered by
   * - R16
     - The preamp's differential loop lost its margin with a larger bridge source (40.1 deg at slow_cold with 2.5 kOhm per side), and the crossing runs left that loop out.
     - A 0.3 pF cap_cmim across each R2 puts a zero near 11 MHz against the pole of the input pair's gate capacitance and the source. The datasheet states 2.5 kOhm per side as the largest source.
     - project row pm_preamp_source (loop_preamp at 1 and 2.5 kOhm per side, every corner), and loop_preamp in ``make crossings`` (doc/crossings.md)
   * - R17
     - The start-up run held the bridge excitation up while VDD ramped from zero, so the channel started from a state set through its input pins.
     - The excitation follows the supply ramp in the rig, and a run with the excitation up first checks that nothing latches.
     - project rows startup and latch of the channel bench, every corner
   * - R18
     - The model put the whole channel noise at the preamp input, so its output noise was 5 times low at 100 Hz.
     - The preamp's own density sits at its input, and each lowpass has a white density and a flicker term of fitted exponent at its input, made by thirteen seeded first-order sections, fitted by the model bench to the .noise of OUT less VREFO (OUTQ less VREFO) with both carriers at rest from 1 Hz to 1 kHz.
     - the noise comparisons of doc/records.md at 10 Hz, 100 Hz and 1 kHz, and the known-answer flicker tests of tests/model.test
   * - R19
     - The model tests did not pin the pole, the third-order terms or the offsets.
     - Known-answer tests of the beat through a 1 kHz pole, a 20 kHz preamp pole, each third-order term alone, the x and y offsets (also apart, with a DC input and the reference at rest), the output offset, the even-order terms, and the flicker source. A race that lagged x one step behind the reference (0.36 degrees at 10 kHz) and a pole recursion that lost the preamp lag at the model step were found by known-answer runs and fixed; each pole now takes its bilinear form, exact at the carrier.
     - tests/model.test
   * - R20
     - The circuit fault meant to move a model figure is judged on a transistor figure.
     - Project row model_lowpass_corner on the model's corner from a beat run (700 to 1300 Hz), with a second [[fault]] entry of the lowpass R4 patch that fails it.
     - the lowpass_r4_segment_model fault entry
   * - R21
     - The model's fitted offsets carry nothing.
     - The grid fit has the even-order terms x^2, y^2, x^2 y and x y^2, the preamp output offset and each lowpass input offset come from their operating points, and the model bench prints the model's zero-input DC beside the transistors'. Mismatch offset is not modelled, and the datasheet says so.
     - the model_rest and rest figures of the model bench
   * - R22
     - Multiplier layout: tail groups without end dummies, OP and ON routed unequally, all four tails on one narrow supply line.
     - The tail row reads the same both ways, with four groups of four fingers and two of two per tail and a dummy at each end. The metal4 channels sit at fixed positions, mirrored about the core, with OP facing ON and each drain and source facing its mirror, and the quad rows alternate OP and ON on their nearest track. VDD and VSS run as 1.2 um rails and 2 um channels with six cuts a via layer at each junction, and the track search is gone.
     - ``make wiring`` (OP 52.97 fF and ON 49.98 fF, 13.07 and 14.07 fF of it to the drain nodes, on commit 63a1029), the supply current density that the layout script prints, and the multiplier configuration's DRC and LVS
   * - R23
     - The cross-quad doubles the gradient between its rows.
     - Cells A and C sit on one diagonal, chosen by a beta-gradient run on the schematic (``make gradient``): a 1 % step between rows of A, C and B, D moved OP less ON by 0.98 mV, and between the rows or the columns of the drawn quad by under 1 nV.
     - ``make gradient`` and the layout notes of the README
   * - R24
     - The both-paths supply budget did not close (1019 uA with the multipliers at their measured 237 uA each).
     - The follower and each lowpass amplifier go to about 44 uA, and the preamp gives up 62 uA (40 uA of its input tail, 22 uA of its NB feed and CMFB tail), with the multipliers unchanged. The channel draws 0.965 mA at tt.
     - locked supply_current row with both paths running (channel bench at tt), the per-block currents that the channel bench prints, and the noise bench at fast_hot
   * - R25
     - A 30 uA follower could not source its 100 kOhm load with IBIAS 5 % low.
     - follower.sch, a split of its own with 30 uA of output source at fast_hot with IBIAS 5 % low and RZ at 1.7 times 1/gm of the loaded output device.
     - locked pm_vrefo row and project rows pm_vrefo_ibias, vrefo_shift and vrefo_shift_ibias
   * - R26
     - Unused REFQ pins tied to a rail pull REFCM far enough to break the in-phase path.
     - The datasheet says to leave them open or tie them to REFCM.
     - project row refq_open (channel bench with REFQ open, every corner)
   * - R27
     - atan(Q/I) is 180 deg off whenever I is negative.
     - The datasheet gives the phase as atan2(Q, I) with a sign table. The project writes no phase procedure.
     - the sign table of the datasheet
   * - R28
     - The lowpass pole cannot fail on ota_se, because it is set by the passives alone.
     - The drawn ota_se's own row is the lowpass loop margin, and the follower's its loop margin.
     - signoff/ota_se.toml (pm_lowpass) and signoff/follower.toml (pm_vrefo), on the extracted cells
   * - R29
     - An amplifier turned off by its bias alone still sinks through its output device.
     - ota_fd, ota_se and the follower clamp each output-stage gate to VSS with a switch on their OFF pin, and the bias cell pulls every PMOS bias line to VDD. The OUTQ park switch ramps over about 2 us, because the clamp pulls OUTQ through the Miller capacitor.
     - project rows off_sources, toggle_kick and toggle_shift (modes bench at 0 and -135 degrees, VREFO printed with OUT), and the fault quadrature_clamp_on_off
   * - R30
     - A shunt to VSS keeps the IBIAS generator's 10 uA flowing.
     - The bench gates its generator, current and 10 MOhm, with EN, and the datasheet puts the generator in the channel's power-down domain. The off row counts the IBIAS pin.
     - project rows off_current and off_current_hot
   * - R31
     - The pin pulls were in no budget.
     - Long-channel pulls of at most 0.225 uA at 3.6 V, the ENQ pull-up off while EN is low and ENQ gated with EN by a NAND.
     - project rows off_current (ENQ high, low and open) and supply_q_off, and the locked supply_current row
   * - R32
     - A 40-cycle average cannot see a toggle kick.
     - The worst single-cycle mean over the 20 cycles after each ENQ edge is judged beside the 40-cycle mean, and the wake-up and quadrature recovery are judged against always-on runs.
     - project rows toggle_kick, toggle_shift, wake and q_recovery
   * - R33
     - With the quadrature path off, the REFQ resistors still load REFCM.
     - A series switch between each REFQ resistor and REFCM opens with ENQ low.
     - project row q_off_gain (REFQ open, at VSS and at VDD)
