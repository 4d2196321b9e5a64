# Operating conditions

This file is written by `make tables` (scripts/tables.tcl) from `signoff sim signoff/lahar.toml` runs at commit 31e446d, and is not edited by hand. The multiplier is its extracted layout and the other cells are schematics, as in the channel's configuration.

## Conversion gain against the bridge source resistance

The bridge source resistance is given per side. The design point is 500 Ohm, two 1 kOhm arms.

| Source resistance | tt | slow_cold | fast_hot |
|---|---|---|---|
| 175 Ohm | 42.90 V/V | 51.37 V/V | 34.36 V/V |
| 500 Ohm | 38.75 V/V | 46.87 V/V | 30.69 V/V |
| 1000 Ohm | 32.68 V/V | 39.98 V/V | 25.57 V/V |
| 2500 Ohm | 21.98 V/V | 27.41 V/V | 16.85 V/V |

## Gain and nonlinearity with a fixed IBIAS

IBIAS is a fixed current of 10 uA times the scale, not a V/R current of the rppd film. The nonlinearity is the worse of 3.0 V and 3.6 V.

| IBIAS | gain at tt | gain at slow_cold | gain at fast_hot | nonlinearity at tt | nonlinearity at slow_cold | nonlinearity at fast_hot |
|---|---|---|---|---|---|---|
| 9.0 uA | 38.99 V/V | 47.02 V/V | 30.65 V/V | 0.90 % | 0.50 % | 1.39 % |
| 10.0 uA | 38.79 V/V | 46.39 V/V | 30.76 V/V | 0.57 % | 0.28 % | 0.91 % |
| 11.0 uA | 38.39 V/V | 45.48 V/V | 30.70 V/V | 0.36 % | 0.33 % | 0.62 % |

## Phase margin against load capacitance

The specified load is 2 pF on OUT and on VREFO.

| Loop | Load | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| loop_lowpass | 10p on OUT | 63.0 deg | 68.9 deg | 54.6 deg |
| loop_lowpass | 20p on OUT | 49.9 deg | 56.1 deg | 42.3 deg |
| loop_vrefo | 10p on VREFO | 56.4 deg | 62.9 deg | 48.1 deg |
| loop_vrefo | 20p on VREFO | 44.0 deg | 50.2 deg | 36.8 deg |
