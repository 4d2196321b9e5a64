# Phase margin against load capacitance

This file is written by `make plots` (scripts/plots.tcl) from `signoff sim plots/lahar.toml` runs of the loop_lowpass and loop_vrefo benches at commit fa3fb5c, and is not edited by hand. The specified load is 2 pF on OUT and on VREFO. The multiplier is its extracted layout and the other cells are schematics.

| Loop | Load | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| loop_lowpass | 2p on OUT | 79.5 deg | 73.7 deg | 71.5 deg |
| loop_lowpass | 5p on OUT | 71.2 deg | 74.0 deg | 57.5 deg |
| loop_lowpass | 10p on OUT | 60.7 deg | 69.3 deg | 46.0 deg |
| loop_lowpass | 20p on OUT | 48.5 deg | 59.2 deg | 35.4 deg |
| loop_lowpass | 50p on OUT | 33.9 deg | 43.0 deg | 24.5 deg |
| loop_vrefo | 2p on VREFO | 84.9 deg | 94.1 deg | 75.2 deg |
| loop_vrefo | 5p on VREFO | 75.0 deg | 83.7 deg | 65.4 deg |
| loop_vrefo | 10p on VREFO | 63.4 deg | 71.8 deg | 54.1 deg |
| loop_vrefo | 20p on VREFO | 50.3 deg | 58.1 deg | 42.1 deg |
| loop_vrefo | 50p on VREFO | 34.9 deg | 41.1 deg | 29.1 deg |
