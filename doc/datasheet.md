# lahar-demod datasheet

lahar-demod reads an AC-excited resistive bridge. You excite the bridge at 10 kHz and give the channel the same carrier twice, as a 400 mV peak differential reference REF and as a quadrature reference REFQ that leads REF by 90 degrees. The channel amplifies the bridge signal by 26 dB, multiplies it by each reference in a square-rooting four-quadrant multiplier, and keeps the DC part of each product in a 1 kHz active-RC low-pass. OUT then sits above or below VREFO by about 40 mV for each millivolt of in-phase bridge amplitude, up to 20 mV peak, and OUTQ does the same for the quadrature part. Together they give the bridge's complex imbalance. The odd carrier harmonics give almost no DC, because the demodulators multiply by a sine instead of switching.

Every device is an sg13_hv MOS transistor, an rppd or rhigh resistor or a cap_cmim capacitor of IHP SG13G2. The channel has no logic and no trim.

```
             1 kOhm arms                        ┌────────────┐ OP  ┌─────────┐
 bridge ─┬─ INP ─►┌────────┐ XP ┌──────────────►│ multiplier ├────►│ lowpass ├──► OUT
         └─ INN ─►│ preamp ├───►┤               │ K·X·Y      │ ON  │ 1 kHz   │
                  │ 20 V/V │ XN │               └─────▲──────┘────►└────┬────┘
                  └────────┘───►┤  REFP, REFN ──────┘                   │
                                │               ┌────────────┐ OQP ┌────┴────┐
                                └──────────────►│ multiplier ├────►│ lowpass ├──► OUTQ
                                                │ K·X·Y      │ OQN │ 1 kHz   │
                                                └─────▲──────┘────►└────┬────┘
                                   REFQP, REFQN ──────┘                   │ VREF
 IBIAS ──► bias ──► currents for both paths, VCMI VDA REFCM VMID ──► follower ──► VREFO
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | positive supply |
| VSS | supply | 0 V | ground and substrate |
| INP, INN | input | VDD/2 common mode, up to 20 mV peak differential | bridge outputs |
| REFP, REFN | input | 400 mV peak differential about REFCM | in-phase reference sine at the carrier frequency |
| REFQP, REFQN | input | 400 mV peak differential about REFCM, leading REFP by 90 degrees | quadrature reference, or open |
| REFCM | output | about 0.55 V, sinks 10 uA | common mode on which you float the reference source |
| IBIAS | input | 10 uA into the pin at typical sheet resistance | bias current from a V/R generator of the rppd film |
| OUT | output | VREFO ± 0.78 V at tt, ± 0.94 V at slow_cold, for ±20 mV in phase | in-phase DC output |
| OUTQ | output | as OUT, for ±20 mV at 90 degrees | quadrature DC output |
| VREFO | output | VDD/2 | output reference, buffered |
| EN | input | CMOS on VDD, weak pull-down | high: channel on; low or open: channel off |
| ENQ | input | CMOS on VDD, weak pull-up while EN is high | high or open: quadrature path on; low: quadrature path off |

Each of REFP, REFN, REFQP and REFQN sees 500 kOhm of rhigh to REFCM inside the channel, so the reference sources must float on REFCM rather than drive their own common mode. OUT, OUTQ and VREFO are meant to be read together by a differential converter.

## Magnitude and phase

With REF = sin ωt, REFQ = cos ωt and a bridge signal A·sin(ωt + θ), the outputs are OUT − VREFO = G·A·cos θ and OUTQ − VREFO = G·A·sin θ, with the same conversion gain G on both paths. Both paths invert twice, in the preamp and in the lowpass, so the signs follow the table below. You get the amplitude as the root of the sum of squares divided by G, and the phase as atan2(OUTQ − VREFO, OUT − VREFO) over ±180 degrees. Note that atan(Q/I) is 180 degrees off whenever I is negative.

| Bridge phase θ | OUT − VREFO | OUTQ − VREFO | atan2(Q, I) |
|---|---|---|---|
| 0 degrees | +G·A | 0 | 0 degrees |
| 90 degrees, bridge signal leads REF | 0 | +G·A | 90 degrees |
| 135 degrees | −0.71·G·A | +0.71·G·A | 135 degrees (atan gives −45) |
| 180 degrees | −G·A | 0 | 180 degrees |
| −90 degrees, bridge signal lags REF | 0 | −G·A | −90 degrees |

## Quadrature reference

The quadrature reference must lead REF by exactly 90 degrees with the same amplitude. A phase error of ε in your source rotates the quadrature axis, so it adds sin ε to the crosstalk from an in-phase input into OUTQ, about 1.75 % per degree. The crosstalk figures under Performance are the channel's own, measured with an exact 90 degree source. An amplitude error scales the quadrature gain alone.

If you do not need OUTQ, leave REFQP and REFQN open or tie both to REFCM, never to a rail. REFCM is a weak node of about 133 kOhm. Two 500 kOhm loads to VSS would pull it down by about 190 mV at tt and 300 mV at fast_hot, which takes the in-phase multiplier out of saturation, and tied to VDD they would push in more than its 10 uA sink. With REFQ open the in-phase gain moves by the refq_open figure under Performance. OUTQ may then be left open.

## Modes

EN and ENQ are static pins at CMOS levels on VDD. Each drives its switches through an inverter pair of sg13_hv devices inside the bias cell, and ENQ is gated with EN.

| EN | ENQ | State |
|---|---|---|
| high | high or open | both paths on |
| high | low | quadrature path off, OUTQ parked on VREFO |
| low or open | any | channel off, OUT, OUTQ and VREFO at VSS |

A floating EN is pulled low and a floating ENQ is pulled high, each by long-channel devices that draw at most 0.3 uA with the pin driven to the other rail at 3.6 V. The ENQ pull-up is itself off while EN is low, so a floating ENQ draws nothing then. If you tie ENQ low, its pull-up draws that current from VDD, and it is counted in the supply figures.

While EN is low every amplifier is off: its bias lines sit at their off rail and each output-stage gate is clamped to VSS, so no output device can draw from a pin. The VMID divider is open and IBIAS is held at VSS. The IBIAS generator must belong to the same power-down domain and be off while EN is low, because the pin is then a short to VSS. The bridge excitation and the reference sources may keep running: the channel draws no DC from INP and INN, and each reference pin sees only its 500 kOhm to REFCM, which floats while the channel is off. REFCM may then sit up to some hundred millivolts below VSS, because the floating reference source follows it.

With ENQ low the quadrature multiplier and lowpass are off as above, OUTQ is switched to VREFO, and a series switch opens each REFQ resistor, so REFQP and REFQN may then be open, tied to REFCM or tied to either rail. With ENQ high the rule of the quadrature reference above applies. The switch that parks OUTQ closes over about 2 us, so that the follower can carry the charge that OUTQ and its Miller capacitor hold. The in-phase path keeps running through every ENQ edge.

The slow_cold figures come from the modes bench in the `make check` run on a clean clone of commit e44a0d4, with all five cells extracted (the same as in the check of af706f5). In that run the bench stopped at an ENQ edge of its toggle runs at tt and at fast_hot (signoff/pending), so the figures at those corners are still those of the `make check` run on a clean clone of commit 3ed3fff, in which only the multiplier was drawn and extracted and the mode pins of the bench had a 1 us edge. The supply current with ENQ low is judged at tt only.

| Figure | Limit | tt (3ed3fff, extracted multiplier) | slow_cold (e44a0d4, five extracted cells) | fast_hot (3ed3fff, extracted multiplier) |
|---|---|---|---|---|
| Current into VDD and IBIAS with EN low, ENQ high, low and open | 1 uA at tt, 5 uA at fast_hot | 0.018 uA | 0.0048 uA | 0.063 uA |
| RMS current from the bridge and each carrier source with EN low, worst pin | 1 uA | 0.26 uA | 0.18 uA | 0.41 uA |
| Wake-up from EN rising, VDD up, to within 1 % of an always-on run | 2 ms | 0.8 ms | 0.9 ms | 0.6 ms |
| Supply current with ENQ low, 3.3 V, 27 C | 0.70 mA | 0.684 mA | 0.682 mA, printed | not judged |
| OUT with ENQ low against ENQ high, REFQ open, at VSS and at VDD | 0.5 % | 0.0000 % | 0.0000 % | 0.0000 % |
| OUTQ less VREFO with ENQ low | 1 mV | 0.26 mV | 0.26 mV | 0.29 mV |
| Worst single-cycle kick over the 20 cycles after an ENQ edge, 0 and -135 degrees | 0.5 % of full scale | 0.055 % | 0.070 % | 0.18 % |
| Shift of the 40-cycle mean after an ENQ edge | 0.5 % | 0.003 % | 0.022 % | 0.008 % |
| Quadrature recovery from ENQ rising, -135 degrees | 2 ms | 0.7 ms | 0.9 ms | 0.6 ms |

![Wake-up](plots/wake.png)

The wake-up from EN rising with VDD up, at tt with +20 mV in phase (modes bench in the `make plots` run of commit fa3fb5c). VREFO is up within some microseconds, and OUT then settles with the 1 kHz lowpass.

## Operating conditions

| Condition | Min | Typical | Max | Note |
|---|---|---|---|---|
| Supply VDD | 3.0 V | 3.3 V | 3.6 V | |
| Temperature | -40 C | 27 C | 105 C | |
| IBIAS | | 10 uA | | a reference voltage over rppd of the same film, within ±5 % of its V/R value |
| Carrier frequency | | 10 kHz | | the 1 kHz lowpass pole sets the 2f ripple at OUT |
| Reference amplitude | | 400 mV peak differential | | REF and REFQ alike, each side through about 1 kOhm, floating on REFCM |
| Quadrature reference phase | | 90 degrees ahead of REF | | its error adds to the crosstalk into OUTQ |
| In-phase bridge amplitude | -20 mV | | 20 mV | peak, differential |
| Bridge source resistance | | 500 Ohm per side | 2.5 kOhm per side | two 1 kOhm arms at the design point, the gain at other values in the curves |
| Load on OUT and on OUTQ | | 2 pF | | |
| Load on VREFO | | 2 pF and 100 kOhm | | |

The bridge source resistance sets the preamp gain, R2/(R1 + Rs), and with the input pair's capacitance a pole in its loop. A 0.3 pF capacitor across each R2 holds the differential loop at 55 degrees or more with up to 2.5 kOhm per side at every corner, so 2.5 kOhm per side is the largest source you may use.

IBIAS must follow the rppd sheet resistance, because every level of the channel is IBIAS times an rppd resistor. The characterisation runs make IBIAS from 1.30 V over 130 kOhm of kit rppd, mirrored into the pin with 10 MOhm in parallel, so IBIAS is about 9.3 uA at slow_cold and 11.1 uA at fast_hot. If you drive IBIAS with a fixed current instead, the gain and nonlinearity for 9, 10 and 11 uA are listed in the operating-condition tables of doc/conditions.md. Those tables were made on commit 31e446d, before the quadrature path and the current cuts, and have not been made again.

The corners are tt (typical MOS and passives, 3.3 V, 27 C), slow_cold (slow MOS and passives, 3.0 V, -40 C) and fast_hot (fast MOS and passives, 3.6 V, 105 C).

## Input common-mode range

The bridge common mode may move away from VDD/2. The input range below is the span over which the preamp gain at 10 kHz stays within 1 % of its value at VDD/2, found by stepping the common mode in 0.1 V steps in the `make plots` run of commit 99be888 (preamp bench, schematic preamp loaded by the extracted multiplier).

| Corner | Supply | Lowest common mode | Highest common mode |
|---|---|---|---|
| slow_cold | 3.0 V | 0.20 V | 2.00 V |
| fast_hot | 3.6 V | 0.40 V | 2.80 V |

The edges are the last steps that held, so the true edges lie up to 0.1 V further out. Above the highest level the gain collapses within one step, and below the lowest level it falls off over a few steps. doc/input_range.md is the generated record of this sweep.

## Performance

Every figure comes from the `make check` run on a clean clone of commit e44a0d4, with an empty HOME, in which the channel's configuration ended in SIGNOFF OPEN and every other in SIGNOFF PASS; the check of af706f5 gave the same figures. In that run every bench of the channel simulated all five leaf cells extracted from their layouts with capacitance only, and the view says so; the multiplier's own configuration simulates the extracted multiplier with schematic cells around it, and the model rows put the real-number model beside the transistors. At tt the model bench and the preamp loop at 1 and 2.5 kOhm gave no value, since the operating point there reaches NaN in ngspice; the Worst column then shows the corners that gave values. The mode figures are in the section Modes. The quadrature figures are held by the project's own rows.

| Figure | Limit | At tt | Worst | Worst corner or point | View | Bench |
|---|---|---|---|---|---|---|
| Conversion gain, OUT less VREFO per in-phase bridge volt | 36 to 44 V/V | 38.76 V/V | 38.76 V/V | tt | five extracted cells | channel |
| Conversion gain, OUTQ less VREFO per quadrature bridge volt | 36 to 44 V/V | 38.76 V/V | 38.76 V/V | tt | five extracted cells | channel |
| Conversion gain against typical at the same temperature | 0.7 to 1.3 | 1.000 | 0.976 | fast_hot, 105 C, 3.6 V | five extracted cells | gain |
| Typical conversion gain from -40 C to 105 C | reported | 38.76 V/V at 27 C | 46.52 to 31.45 V/V | tt, -40 C to 105 C | five extracted cells | gain |
| DC from a 90 degree input against the in-phase DC | at most 10 % | 0.51 % | 0.55 % | fast_hot | five extracted cells | channel |
| Crosstalk, OUT from a 90 degree input and OUTQ from a 0 degree input, against the wanted output | at most 1 % each | 0.51 % | 0.55 % | fast_hot | five extracted cells | channel |
| Quadrature gain over in-phase gain, 3 sigma of 20 mismatch samples | at most 2 % | 0.80 % | 0.80 % | tt | five extracted cells | offset |
| In-phase gain with REFQP and REFQN open, against REFQ driven | at most 1 % | 0.0000 % | 0.0000 % | all three | five extracted cells | channel |
| Rejection of a 20 mV peak 30 kHz input, OUT | at least 30 dB (stretch 40 dB) | 55.8 dB | 53.5 dB | fast_hot | five extracted cells | rejection |
| Rejection of a 20 mV peak 30 kHz input, OUTQ | at least 30 dB | 56.7 dB | 54.3 dB | fast_hot | five extracted cells | rejection |
| 2f ripple at OUT at full scale, peak to peak | reported | 75.58 mV | 76.47 mV | slow_cold | five extracted cells | channel |
| Four-quadrant nonlinearity of the multiplier | at most 2 % of full scale | 0.54 % | 0.61 % | fast_hot, 3.0 V | five extracted cells | linearity |
| Four-quadrant nonlinearity, multiplier alone | at most 2 % of full scale | 0.54 % | 0.61 % | fast_hot, 3.0 V | extracted multiplier | linearity (multiplier configuration) |
| Nonlinearity with IBIAS 5 % low or high | at most 2 % of full scale | 0.68 % | 0.74 % | fast_hot, IBIAS 5 % low, 3.0 V | five extracted cells | linearity |
| Input-referred noise at 10 kHz on OUT and on OUTQ, bridge excluded (.noise estimate) | at most 40 nV/rtHz (stretch 25) | 19.51 nV/rtHz | 24.69 nV/rtHz | fast_hot | five extracted cells | noise |
| Output offset referred to the bridge, mean and 3 sigma of 20 mismatch samples, OUT | within ±3 mV | -1.37 to +0.79 mV | -1.37 to +0.79 mV | tt | five extracted cells | offset |
| The same, OUTQ | within ±3 mV | -1.48 to +0.96 mV | -1.48 to +0.96 mV | tt | five extracted cells | offset |
| Supply current at 3.3 V, 27 C, both paths | at most 1.0 mA | 0.965 mA | 0.965 mA | tt | five extracted cells | channel |
| Start-up, DC over cycles 20 to 40 against the last 40, excitation ramped with VDD | at most 1 % | 0.0001 % | 0.0005 % | slow_cold | five extracted cells | channel |
| DC with the bridge excitation up before VDD, against the ramped run | at most 1 % | 0.0000 % | 0.0000 % | all three | five extracted cells | channel |
| Phase margin, preamp differential loop, 500 Ohm per side | at least 55 deg | 88.9 deg | 85.5 deg | fast_hot | five extracted cells | loop_preamp |
| Phase margin, preamp differential loop, 1 and 2.5 kOhm per side | at least 55 deg | no value (signoff/pending) | 67.8 deg | fast_hot, 2.5 kOhm | five extracted cells | loop_preamp |
| Phase margin, preamp common-mode loop | at least 55 deg | 77.1 deg | 67.2 deg | fast_hot | five extracted cells | loop_preamp_cm |
| Phase margin, each lowpass loop with 2 pF on OUT or OUTQ | at least 55 deg | 76.9 deg | 69.3 deg | fast_hot | five extracted cells | loop_lowpass |
| Phase margin, multiplier regulator loops | at least 55 deg | 65.5 deg | 60.3 deg | fast_hot | five extracted cells | loop_multiplier |
| Phase margin, VREFO follower with 2 pF and 100 kOhm | at least 55 deg | 83.2 deg | 73.7 deg | fast_hot | five extracted cells | loop_vrefo |
| The same with IBIAS 5 % low or high | at least 55 deg | 79.8 deg | 70.5 deg | fast_hot, IBIAS 5 % low | five extracted cells | loop_vrefo |
| Lowpass output pole | 700 to 1300 Hz | 1003 Hz | 1217 Hz | fast_hot | five extracted cells | lowpass |
| DC shift of VREFO when 100 kOhm is connected | at most 1 mV | 0.061 mV | 0.101 mV | fast_hot, IBIAS 5 % low | five extracted cells | vrefo_load |
| 2f ripple on VREFO, peak to peak | at most 1 mV | 0.030 mV | 0.033 mV | slow_cold | five extracted cells | vrefo_load |
| Gain with the rppd and rhigh films skewed apart, against typical | 0.7 to 1.3 | 1.253 and 0.780 at 27 C | 1.270 and 0.769 | tt, -40 C, 3.0 V | five extracted cells | gain_skew |
| Model conversion gain against the transistors | at most 5 % | no value (signoff/pending) | 2.37 % | slow_cold | model against five extracted cells | model |
| The same on the quadrature path | at most 5 % | no value (signoff/pending) | 2.37 % | slow_cold | model against five extracted cells | model |
| Lowpass corner of the model from a beat run | 700 to 1300 Hz | no value (signoff/pending) | 837.9 and 1217.5 Hz | slow_cold, fast_hot | model | model |
| Zero-input DC of OUT less VREFO, model and transistors | reported | no value | -10.97 and -11.02 mV | fast_hot | model and five extracted cells | model |

The margins of the multiplier's devices over its grid, the DRC and LVS of each cell, and the planted faults are listed with the same run in the README. The multiplier cell measures 54,773 um² with 1135 fF of extracted wiring.

## Supply current per block

The channel bench measures the current into each block's supply in its +20 mV in-phase run, from a zero-volt meter per block in the lahar netlist, averaged over the last 40 carrier cycles (same run as above, five extracted cells).

| Block | tt (3.3 V, 27 C) | slow_cold (3.0 V, -40 C) | fast_hot (3.6 V, 105 C) |
|---|---|---|---|
| bias and levels | 68.4 uA | 61.3 uA | 76.6 uA |
| VREFO follower | 44.3 uA | 40.4 uA | 48.7 uA |
| preamp | 280.4 uA | 256.3 uA | 308.2 uA |
| multiplier, in phase | 236.7 uA | 274.0 uA | 195.3 uA |
| multiplier, quadrature | 236.7 uA | 274.0 uA | 195.4 uA |
| lowpass, in phase | 44.2 uA | 40.3 uA | 48.8 uA |
| lowpass, quadrature | 44.3 uA | 40.4 uA | 48.8 uA |
| IBIAS | 10.3 uA | 9.5 uA | 11.3 uA |
| whole channel | 965.2 uA | 996.0 uA | 932.9 uA |

## Curves

The curves are drawn by `make plots` (scripts/plots.tcl) with gnuplot from the bench outputs of its run at commit 99be888. Each run has the multiplier as its extracted layout.

![DC transfer](plots/transfer.png)

OUT less VREFO against the in-phase bridge amplitude at the three corners (transfer bench, five levels from -20 to +20 mV). The slope is the conversion gain, and it moves with mobility over the corners.

![Gain against temperature](plots/gain_temperature.png)

The conversion gain at tt and 3.3 V from -40 C to 105 C (transfer bench, ±20 mV). It falls from 46.5 V/V at -40 C to 31.4 V/V at 105 C, because the multiplier's currents follow mobility and the R4/R3 ratio cancels only part of that.

![Gain against bridge source resistance](plots/gain_bridge.png)

The conversion gain at tt and 3.3 V against the bridge source resistance per side (transfer bench). The preamp gain is R2/(R1 + Rs) with R1 = 2 kOhm and R2 = 50 kOhm, so the gain is 38.8 V/V at the 500 Ohm design point, 32.7 V/V at 1 kOhm and 22.0 V/V at 2.5 kOhm, the largest source you may use.

![Multiplier output](plots/multiplier.png)

The multiplier's DC output OP less ON against X for five values of Y, at tt and 3.3 V, with the lowpass input as load (linearity bench).

![Input noise density](plots/noise.png)

The input-referred noise density of the channel from 1 kHz to 100 kHz, bridge excluded, with the reference held at +400 mV (noise bench, .noise estimate).

![Loop margins against load](plots/margins.png)

The phase margins of the lowpass loop against the load on OUT and of the follower loop against the load on VREFO, at tt and fast_hot (loop_lowpass and loop_vrefo benches). doc/margins.md gives them at all three corners, from the `make plots` run of commit fa3fb5c. With the output stage of ota_se cut to 7.5 uA, the lowpass loop is now the weaker one. It keeps 55 degrees up to 5 pF at fast_hot (57.5 degrees) and up to 10 pF at tt (60.7 degrees), and the follower keeps 65.4 degrees at 5 pF at fast_hot, so keep each load on OUT, OUTQ and VREFO at or below 5 pF, probes included.

![Input range](plots/input_range.png)

The preamp gain at 10 kHz against the bridge common mode, at 3.0 V slow_cold and at fast_hot.

## Circuits

The leaf cells are xschem schematics, printed by `make schematics`.

| Cell | Contents |
|---|---|
| bias | cascoded NMOS mirrors from IBIAS, the levels VCMI, VDA and REFCM as rppd drops and replicas, the VDD/2 divider filtered by a cap_cmim |
| ota_fd | two-stage Miller amplifier with PMOS input and continuous-time common-mode feedback, used as the preamp |
| multiplier | two square-rooting cores with inverted ports, summed into rppd loads, with four drain regulators |
| ota_se | two-stage Miller amplifier with PMOS input, used in both lowpass filters |
| follower | the same topology with its own current split, the VREFO unity follower |

![bias](schematic_bias.png)

![ota_fd](schematic_ota_fd.png)

![multiplier](schematic_multiplier.png)

![ota_se](schematic_ota_se.png)

![follower](schematic_follower.png)

Every leaf cell is drawn in Magic by its own script in layout/, with its matched devices interleaved or in common centroid between dummies, and every bench of the channel simulates all five cells extracted with capacitance only.

![bias layout](bias_layout.png)

![ota_fd layout](ota_fd_layout.png)

![multiplier layout](multiplier_layout.png)

![ota_se layout](ota_se_layout.png)

![follower layout](follower_layout.png)

## Model

model/lahar.sv is a real-number SystemVerilog model of both paths of the channel for your system simulations. It runs in Icarus Verilog 13 (`iverilog -g2012`), with the pins INP, INN, REFP, REFN, REFQP, REFQN, EN, ENQ, OUT, OUTQ and VREFO. EN and ENQ act as on the channel, and each path starts after a wake delay that the model bench takes from a transistor run with EN rising. You give it a parameter file of `name = value` lines, and the model bench writes one for each corner from block runs at that corner. It carries:

- the preamp's gain, pole and output offset, and its own input noise density at 10 kHz, which the reference mixes to DC;
- each multiplier's gain, offsets at each port and at the output, third-order terms at each port and even-order terms x², y², x²y and xy², from a DC grid of that multiplier on its own bias outputs;
- each lowpass's gain, pole and input offset, and a white density with a flicker term at its input, fitted to the transistors' output noise with both carriers at rest, which dominates OUT below a few hundred hertz.

Mismatch offset is not modelled. The model's offsets are those of the schematic's operating point, and its zero-input DC agrees with the transistors' (model bench, model_rest_i_mv against rest_i_mv). The mismatch offset of the Performance table (offset bench, 20 samples) comes on top; if your system simulation needs it, add it as mult_out_offset or lowpass_offset.

At the three corners the model's conversion gain agrees with the transistor channel on both paths within the figures under Performance, and its lowpass corner, taken from a beat run, lies in the same window as the transistors'. doc/records.md holds its long records at tt: ten seconds of output noise with the carriers at rest and ten with the reference running, each compared with the transistors' .noise at 10 Hz, 100 Hz and 1 kHz, the full linearity surface, a full-scale output spectrum, and a bridge signal at 30 degrees read back as magnitude and phase from one second of OUT and OUTQ. Use atan2(OUTQ − VREFO, OUT − VREFO) for the phase, as in the sign table of the quadrature section.