# Crossing runs

This file is written by `make crossings` (scripts/crossings.tcl) and is not edited by hand.
Each bench ran once at each crossing that the corners of the specification leave out, from commit 1b82475, with the corners of crossings/lahar.toml. The multiplier is its extracted layout and the other cells are schematics. Each row line gives the worst figure over the bench's points, and a stretch row gates nothing.

| Bench | Crossing | Rows | Verdict | Run |
|---|---|---|---|---|
| linearity | ss_cold | nonlinearity met on the schematic: 0.5191 % (at most 2) at ss_cold vdd=3.6; 2 values from 0.2471 to 0.5191<br>nonlinearity_ibias met on the schematic: 0.6633 % (at most 2) at ss_cold ibias_scale=0.95 vdd=3.6; 4 values from 0.2389 to 0.6633<br>margin_x met on the schematic: 61.09 mV (at least 50) at ss_cold ibias_scale=0.95 vdd=3.0; 6 values from 61.09 to 146.79<br>margin_input met on the schematic: 185.48 mV (at least 50) at ss_cold ibias_scale=0.95 vdd=3.0; 6 values from 185.48 to 232.89<br>margin_drain met on the schematic: 245.36 mV (at least 50) at ss_cold ibias_scale=0.95 vdd=3.6; 6 values from 245.36 to 317.33<br>margin_tail met on the schematic: 219.15 mV (at least 50) at ss_cold ibias_scale=1.05 vdd=3.0; 6 values from 219.15 to 1021.5<br>margin_bias met on the schematic: 133.34 mV (at least 50) at ss_cold ibias_scale=0.95 vdd=3.0; 6 values from 133.34 to 158.74 | met | `signoff sim crossings/lahar.toml linearity --corner ss_cold` |
| loop_multiplier | ss_cold | pm_multiplier met on the schematic: 64.219 deg (at least 55) at ss_cold | met | `signoff sim crossings/lahar.toml loop_multiplier --corner ss_cold` |
| loop_preamp_cm | ss_cold | pm_preamp_cm met on the schematic: 74.448 deg (at least 55) at ss_cold | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner ss_cold` |
| loop_lowpass | ss_cold | pm_lowpass met on the schematic: 89.723 deg (at least 55) at ss_cold | met | `signoff sim crossings/lahar.toml loop_lowpass --corner ss_cold` |
| loop_vrefo | ss_cold | pm_vrefo met on the schematic: 82.955 deg (at least 55) at ss_cold | met | `signoff sim crossings/lahar.toml loop_vrefo --corner ss_cold` |
| noise | ss_cold | noise met on the schematic: 15.66706 nV/rtHz (at most 40) at ss_cold<br>noise_stretch met on the schematic: 15.66706 nV/rtHz (at most 25) at ss_cold | met | `signoff sim crossings/lahar.toml noise --corner ss_cold` |
| linearity | ff_hot_low | nonlinearity met on the schematic: 0.628 % (at most 2) at ff_hot_low vdd=3.0; 2 values from 0.6096 to 0.628<br>nonlinearity_ibias met on the schematic: 0.7718 % (at most 2) at ff_hot_low ibias_scale=0.95 vdd=3.0; 4 values from 0.4985 to 0.7718<br>margin_x met on the schematic: 64.23 mV (at least 50) at ff_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 64.23 to 151.97<br>margin_input met on the schematic: 210.32 mV (at least 50) at ff_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 210.32 to 258.35<br>margin_drain met on the schematic: 159.56 mV (at least 50) at ff_hot_low ibias_scale=0.95 vdd=3.6; 6 values from 159.56 to 240.35<br>margin_tail met on the schematic: 224.62 mV (at least 50) at ff_hot_low ibias_scale=1.05 vdd=3.0; 6 values from 224.62 to 1020.5<br>margin_bias met on the schematic: 78.6 mV (at least 50) at ff_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 78.6 to 98.82 | met | `signoff sim crossings/lahar.toml linearity --corner ff_hot_low` |
| loop_multiplier | ff_hot_low | pm_multiplier met on the schematic: 66.077 deg (at least 55) at ff_hot_low | met | `signoff sim crossings/lahar.toml loop_multiplier --corner ff_hot_low` |
| loop_preamp_cm | ff_hot_low | pm_preamp_cm met on the schematic: 69.684 deg (at least 55) at ff_hot_low | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner ff_hot_low` |
| loop_lowpass | ff_hot_low | pm_lowpass met on the schematic: 85.587 deg (at least 55) at ff_hot_low | met | `signoff sim crossings/lahar.toml loop_lowpass --corner ff_hot_low` |
| loop_vrefo | ff_hot_low | pm_vrefo met on the schematic: 77.065 deg (at least 55) at ff_hot_low | met | `signoff sim crossings/lahar.toml loop_vrefo --corner ff_hot_low` |
| noise | ff_hot_low | noise met on the schematic: 24.03262 nV/rtHz (at most 40) at ff_hot_low<br>noise_stretch met on the schematic: 24.03262 nV/rtHz (at most 25) at ff_hot_low | met | `signoff sim crossings/lahar.toml noise --corner ff_hot_low` |
| linearity | ff_cold_wcs | nonlinearity met on the schematic: 0.3015 % (at most 2) at ff_cold_wcs vdd=3.6; 2 values from 0.3008 to 0.3015<br>nonlinearity_ibias met on the schematic: 0.4115 % (at most 2) at ff_cold_wcs ibias_scale=1.05 vdd=3.0; 4 values from 0.2418 to 0.4115<br>margin_x met on the schematic: 62.39 mV (at least 50) at ff_cold_wcs ibias_scale=0.95 vdd=3.0; 6 values from 62.39 to 150.06<br>margin_input met on the schematic: 171.72 mV (at least 50) at ff_cold_wcs ibias_scale=0.95 vdd=3.0; 6 values from 171.72 to 218.84<br>margin_drain met on the schematic: 246.39 mV (at least 50) at ff_cold_wcs ibias_scale=0.95 vdd=3.6; 6 values from 246.39 to 318.74<br>margin_tail met on the schematic: 195.93 mV (at least 50) at ff_cold_wcs ibias_scale=1.05 vdd=3.0; 6 values from 195.93 to 1000.9<br>margin_bias met on the schematic: 144.65 mV (at least 50) at ff_cold_wcs ibias_scale=0.95 vdd=3.0; 6 values from 144.65 to 171.12 | met | `signoff sim crossings/lahar.toml linearity --corner ff_cold_wcs` |
| loop_multiplier | ff_cold_wcs | pm_multiplier met on the schematic: 69.547 deg (at least 55) at ff_cold_wcs | met | `signoff sim crossings/lahar.toml loop_multiplier --corner ff_cold_wcs` |
| loop_preamp_cm | ff_cold_wcs | pm_preamp_cm met on the schematic: 76.825 deg (at least 55) at ff_cold_wcs | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner ff_cold_wcs` |
| loop_lowpass | ff_cold_wcs | pm_lowpass met on the schematic: 92.742 deg (at least 55) at ff_cold_wcs | met | `signoff sim crossings/lahar.toml loop_lowpass --corner ff_cold_wcs` |
| loop_vrefo | ff_cold_wcs | pm_vrefo met on the schematic: 87.463 deg (at least 55) at ff_cold_wcs | met | `signoff sim crossings/lahar.toml loop_vrefo --corner ff_cold_wcs` |
| noise | ff_cold_wcs | noise met on the schematic: 14.85769 nV/rtHz (at most 40) at ff_cold_wcs<br>noise_stretch met on the schematic: 14.85769 nV/rtHz (at most 25) at ff_cold_wcs | met | `signoff sim crossings/lahar.toml noise --corner ff_cold_wcs` |
| linearity | ss_hot_bcs | nonlinearity met on the schematic: 0.6385 % (at most 2) at ss_hot_bcs vdd=3.0; 2 values from 0.6224 to 0.6385<br>nonlinearity_ibias met on the schematic: 0.7768 % (at most 2) at ss_hot_bcs ibias_scale=0.95 vdd=3.0; 4 values from 0.5144 to 0.7768<br>margin_x met on the schematic: 68.27 mV (at least 50) at ss_hot_bcs ibias_scale=0.95 vdd=3.0; 6 values from 68.27 to 154.72<br>margin_input met on the schematic: 222.58 mV (at least 50) at ss_hot_bcs ibias_scale=0.95 vdd=3.0; 6 values from 222.58 to 270.95<br>margin_drain met on the schematic: 145.57 mV (at least 50) at ss_hot_bcs ibias_scale=0.95 vdd=3.6; 6 values from 145.57 to 226.56<br>margin_tail met on the schematic: 243.69 mV (at least 50) at ss_hot_bcs ibias_scale=1.05 vdd=3.0; 6 values from 243.69 to 1038.9<br>margin_bias met on the schematic: 65.88 mV (at least 50) at ss_hot_bcs ibias_scale=0.95 vdd=3.0; 6 values from 65.88 to 89.44 | met | `signoff sim crossings/lahar.toml linearity --corner ss_hot_bcs` |
| loop_multiplier | ss_hot_bcs | pm_multiplier met on the schematic: 63.078 deg (at least 55) at ss_hot_bcs | met | `signoff sim crossings/lahar.toml loop_multiplier --corner ss_hot_bcs` |
| loop_preamp_cm | ss_hot_bcs | pm_preamp_cm met on the schematic: 65.876 deg (at least 55) at ss_hot_bcs | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner ss_hot_bcs` |
| loop_lowpass | ss_hot_bcs | pm_lowpass met on the schematic: 78.994 deg (at least 55) at ss_hot_bcs | met | `signoff sim crossings/lahar.toml loop_lowpass --corner ss_hot_bcs` |
| loop_vrefo | ss_hot_bcs | pm_vrefo met on the schematic: 71.151 deg (at least 55) at ss_hot_bcs | met | `signoff sim crossings/lahar.toml loop_vrefo --corner ss_hot_bcs` |
| noise | ss_hot_bcs | noise met on the schematic: 26.23516 nV/rtHz (at most 40) at ss_hot_bcs<br>noise_stretch missed on the schematic: 26.23516 nV/rtHz (at most 25) at ss_hot_bcs | met | `signoff sim crossings/lahar.toml noise --corner ss_hot_bcs` |
| linearity | tt_cold_low | nonlinearity met on the schematic: 0.3186 % (at most 2) at tt_cold_low vdd=3.6; 2 values from 0.2837 to 0.3186<br>nonlinearity_ibias met on the schematic: 0.4507 % (at most 2) at tt_cold_low ibias_scale=0.95 vdd=3.6; 4 values from 0.2698 to 0.4507<br>margin_x met on the schematic: 63.01 mV (at least 50) at tt_cold_low ibias_scale=0.95 vdd=3.0; 6 values from 63.01 to 149.46<br>margin_input met on the schematic: 180.37 mV (at least 50) at tt_cold_low ibias_scale=0.95 vdd=3.0; 6 values from 180.37 to 227.42<br>margin_drain met on the schematic: 241.62 mV (at least 50) at tt_cold_low ibias_scale=0.95 vdd=3.6; 6 values from 241.62 to 314.01<br>margin_tail met on the schematic: 210.8 mV (at least 50) at tt_cold_low ibias_scale=1.05 vdd=3.0; 6 values from 210.8 to 1015.1<br>margin_bias met on the schematic: 137.15 mV (at least 50) at tt_cold_low ibias_scale=0.95 vdd=3.0; 6 values from 137.15 to 162.91 | met | `signoff sim crossings/lahar.toml linearity --corner tt_cold_low` |
| loop_multiplier | tt_cold_low | pm_multiplier met on the schematic: 63.951 deg (at least 55) at tt_cold_low | met | `signoff sim crossings/lahar.toml loop_multiplier --corner tt_cold_low` |
| loop_preamp_cm | tt_cold_low | pm_preamp_cm met on the schematic: 73.769 deg (at least 55) at tt_cold_low | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner tt_cold_low` |
| loop_lowpass | tt_cold_low | pm_lowpass met on the schematic: 89.576 deg (at least 55) at tt_cold_low | met | `signoff sim crossings/lahar.toml loop_lowpass --corner tt_cold_low` |
| loop_vrefo | tt_cold_low | pm_vrefo met on the schematic: 83.28 deg (at least 55) at tt_cold_low | met | `signoff sim crossings/lahar.toml loop_vrefo --corner tt_cold_low` |
| noise | tt_cold_low | noise met on the schematic: 15.21339 nV/rtHz (at most 40) at tt_cold_low<br>noise_stretch met on the schematic: 15.21339 nV/rtHz (at most 25) at tt_cold_low | met | `signoff sim crossings/lahar.toml noise --corner tt_cold_low` |
| linearity | tt_hot_low | nonlinearity met on the schematic: 0.6436 % (at most 2) at tt_hot_low vdd=3.0; 2 values from 0.6251 to 0.6436<br>nonlinearity_ibias met on the schematic: 0.7874 % (at most 2) at tt_hot_low ibias_scale=0.95 vdd=3.0; 4 values from 0.5136 to 0.7874<br>margin_x met on the schematic: 62.04 mV (at least 50) at tt_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 62.04 to 149.06<br>margin_input met on the schematic: 215.06 mV (at least 50) at tt_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 215.06 to 263.37<br>margin_drain met on the schematic: 158.53 mV (at least 50) at tt_hot_low ibias_scale=0.95 vdd=3.6; 6 values from 158.53 to 239.37<br>margin_tail met on the schematic: 234.49 mV (at least 50) at tt_hot_low ibias_scale=1.05 vdd=3.0; 6 values from 234.49 to 1029.1<br>margin_bias met on the schematic: 74.81 mV (at least 50) at tt_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 74.81 to 99.19 | met | `signoff sim crossings/lahar.toml linearity --corner tt_hot_low` |
| loop_multiplier | tt_hot_low | pm_multiplier met on the schematic: 66.908 deg (at least 55) at tt_hot_low | met | `signoff sim crossings/lahar.toml loop_multiplier --corner tt_hot_low` |
| loop_preamp_cm | tt_hot_low | pm_preamp_cm met on the schematic: 70.398 deg (at least 55) at tt_hot_low | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner tt_hot_low` |
| loop_lowpass | tt_hot_low | pm_lowpass met on the schematic: 85.044 deg (at least 55) at tt_hot_low | met | `signoff sim crossings/lahar.toml loop_lowpass --corner tt_hot_low` |
| loop_vrefo | tt_hot_low | pm_vrefo met on the schematic: 76.432 deg (at least 55) at tt_hot_low | met | `signoff sim crossings/lahar.toml loop_vrefo --corner tt_hot_low` |
| noise | tt_hot_low | noise met on the schematic: 24.87937 nV/rtHz (at most 40) at tt_hot_low<br>noise_stretch met on the schematic: 24.87937 nV/rtHz (at most 25) at tt_hot_low | met | `signoff sim crossings/lahar.toml noise --corner tt_hot_low` |
