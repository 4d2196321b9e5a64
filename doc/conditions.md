# Operating conditions

This file is written by `make tables` (scripts/tables.tcl) from `signoff sim signoff/lahar.toml` runs of the schematic at commit bdeebb4 with uncommitted changes, and is not edited by hand.

## Conversion gain against the bridge source resistance

The bridge source resistance is given per side. The design point is 500 Ohm, two 1 kOhm arms.

| Source resistance | tt | slow_cold | fast_hot |
|---|---|---|---|
| 175 Ohm | 42.91 V/V | 51.24 V/V | 34.41 V/V |
| 500 Ohm | 38.76 V/V | 46.75 V/V | 30.74 V/V |
| 1000 Ohm | 32.69 V/V | 39.88 V/V | 25.61 V/V |
| 2500 Ohm | 21.98 V/V | 27.35 V/V | 16.88 V/V |

## Gain and nonlinearity with a fixed IBIAS

IBIAS is a fixed current of 10 uA times the scale, not a V/R current of the rppd film. The nonlinearity is the worse of 3.0 V and 3.6 V.

| IBIAS | gain at tt | gain at slow_cold | gain at fast_hot | nonlinearity at tt | nonlinearity at slow_cold | nonlinearity at fast_hot |
|---|---|---|---|---|---|---|
| 9.0 uA | 39.01 V/V | 46.91 V/V | 30.71 V/V | 0.85 % | 0.46 % | 1.32 % |
| 10.0 uA | 38.80 V/V | 46.25 V/V | 30.82 V/V | 0.54 % | 0.26 % | 0.87 % |
| 11.0 uA | 38.39 V/V | 45.24 V/V | 30.75 V/V | 0.34 % | 0.75 % | 0.59 % |

## Phase margin against load capacitance

The specified load is 2 pF on OUT and on VREFO.

| Loop | Load | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| loop_lowpass | 10p on OUT | 63.0 deg | 68.9 deg | 54.6 deg |
| loop_lowpass | 20p on OUT | 49.9 deg | 56.1 deg | 42.3 deg |
| loop_vrefo | 10p on VREFO | 56.4 deg | 62.9 deg | 48.1 deg |
| loop_vrefo | 20p on VREFO | 44.0 deg | 50.2 deg | 36.8 deg |
