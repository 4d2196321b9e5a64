# Crossing runs

This file is written by `make crossings` (scripts/crossings.tcl) and is not edited by hand.
Each bench ran once at each crossing that the corners of the specification leave out, from commit b2c6895, with the corners of crossings/lahar.toml. The multiplier is its extracted layout and the other cells are schematics. Each row line gives the worst figure over the bench's points, and a stretch row gates nothing.

| Bench | Crossing | Rows | Verdict | Run |
|---|---|---|---|---|
| linearity | ss_cold | nonlinearity met on the schematic: 0.5184 % (at most 2) at ss_cold vdd=3.6; 2 values from 0.2453 to 0.5184<br>nonlinearity_ibias met on the schematic: 0.6519 % (at most 2) at ss_cold ibias_scale=0.95 vdd=3.6; 4 values from 0.2383 to 0.6519<br>margin_x met on the schematic: 61.09 mV (at least 50) at ss_cold ibias_scale=0.95 vdd=3.0; 6 values from 61.09 to 146.79<br>margin_input met on the schematic: 185.48 mV (at least 50) at ss_cold ibias_scale=0.95 vdd=3.0; 6 values from 185.48 to 232.89<br>margin_drain met on the schematic: 245.36 mV (at least 50) at ss_cold ibias_scale=0.95 vdd=3.6; 6 values from 245.36 to 317.33<br>margin_tail met on the schematic: 219.15 mV (at least 50) at ss_cold ibias_scale=1.05 vdd=3.0; 6 values from 219.15 to 1021.5<br>margin_bias met on the schematic: 133.34 mV (at least 50) at ss_cold ibias_scale=0.95 vdd=3.0; 6 values from 133.34 to 158.74 | met | `signoff sim crossings/lahar.toml linearity --corner ss_cold` |
| loop_multiplier | ss_cold | pm_multiplier met on the schematic: 64.051 deg (at least 55) at ss_cold | met | `signoff sim crossings/lahar.toml loop_multiplier --corner ss_cold` |
| loop_preamp | ss_cold | pm_preamp met on the schematic: 91.004 deg (at least 55) at ss_cold<br>pm_preamp_source met on the schematic: 74.425 deg (at least 55) at ss_cold rbridge=2500; 2 values from 74.425 to 86.573 | met | `signoff sim crossings/lahar.toml loop_preamp --corner ss_cold` |
| loop_preamp_cm | ss_cold | pm_preamp_cm met on the schematic: 72.321 deg (at least 55) at ss_cold | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner ss_cold` |
| loop_lowpass | ss_cold | pm_lowpass met on the schematic: 74.427 deg (at least 55) at ss_cold<br>pm_lowpass_q met on the schematic: 74.427 deg (at least 55) at ss_cold | met | `signoff sim crossings/lahar.toml loop_lowpass --corner ss_cold` |
| loop_vrefo | ss_cold | pm_vrefo met on the schematic: 92.163 deg (at least 55) at ss_cold<br>pm_vrefo_ibias met on the schematic: 89.568 deg (at least 55) at ss_cold ibias_scale=0.95; 2 values from 89.568 to 94.32 | met | `signoff sim crossings/lahar.toml loop_vrefo --corner ss_cold` |
| noise | ss_cold | noise met on the schematic: 15.84137 nV/rtHz (at most 40) at ss_cold<br>noise_stretch met on the schematic: 15.84137 nV/rtHz (at most 25) at ss_cold<br>noise_q met on the schematic: 15.84137 nV/rtHz (at most 40) at ss_cold | met | `signoff sim crossings/lahar.toml noise --corner ss_cold` |
| linearity | ff_hot_low | nonlinearity met on the schematic: 0.6278 % (at most 2) at ff_hot_low vdd=3.0; 2 values from 0.6095 to 0.6278<br>nonlinearity_ibias met on the schematic: 0.7717 % (at most 2) at ff_hot_low ibias_scale=0.95 vdd=3.0; 4 values from 0.4983 to 0.7717<br>margin_x met on the schematic: 64.23 mV (at least 50) at ff_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 64.23 to 151.97<br>margin_input met on the schematic: 210.32 mV (at least 50) at ff_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 210.32 to 258.35<br>margin_drain met on the schematic: 159.56 mV (at least 50) at ff_hot_low ibias_scale=0.95 vdd=3.6; 6 values from 159.56 to 240.35<br>margin_tail met on the schematic: 224.62 mV (at least 50) at ff_hot_low ibias_scale=1.05 vdd=3.0; 6 values from 224.62 to 1020.5<br>margin_bias met on the schematic: 78.6 mV (at least 50) at ff_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 78.6 to 98.82 | met | `signoff sim crossings/lahar.toml linearity --corner ff_hot_low` |
| loop_multiplier | ff_hot_low | pm_multiplier met on the schematic: 66.055 deg (at least 55) at ff_hot_low | met | `signoff sim crossings/lahar.toml loop_multiplier --corner ff_hot_low` |
| loop_preamp | ff_hot_low | pm_preamp met on the schematic: 90.271 deg (at least 55) at ff_hot_low<br>pm_preamp_source met on the schematic: 76.322 deg (at least 55) at ff_hot_low rbridge=2500; 2 values from 76.322 to 87.095 | met | `signoff sim crossings/lahar.toml loop_preamp --corner ff_hot_low` |
| loop_preamp_cm | ff_hot_low | pm_preamp_cm met on the schematic: 66.927 deg (at least 55) at ff_hot_low | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner ff_hot_low` |
| loop_lowpass | ff_hot_low | pm_lowpass met on the schematic: 78.106 deg (at least 55) at ff_hot_low<br>pm_lowpass_q met on the schematic: 78.106 deg (at least 55) at ff_hot_low | met | `signoff sim crossings/lahar.toml loop_lowpass --corner ff_hot_low` |
| loop_vrefo | ff_hot_low | pm_vrefo met on the schematic: 82.043 deg (at least 55) at ff_hot_low<br>pm_vrefo_ibias met on the schematic: 79.161 deg (at least 55) at ff_hot_low ibias_scale=0.95; 2 values from 79.161 to 84.6 | met | `signoff sim crossings/lahar.toml loop_vrefo --corner ff_hot_low` |
| noise | ff_hot_low | noise met on the schematic: 24.48458 nV/rtHz (at most 40) at ff_hot_low<br>noise_stretch met on the schematic: 24.48458 nV/rtHz (at most 25) at ff_hot_low<br>noise_q met on the schematic: 24.48458 nV/rtHz (at most 40) at ff_hot_low | met | `signoff sim crossings/lahar.toml noise --corner ff_hot_low` |
| linearity | ff_cold_wcs | nonlinearity met on the schematic: 0.2895 % (at most 2) at ff_cold_wcs vdd=3.0; 2 values from 0.2888 to 0.2895<br>nonlinearity_ibias met on the schematic: 0.4003 % (at most 2) at ff_cold_wcs ibias_scale=1.05 vdd=3.0; 4 values from 0.241 to 0.4003<br>margin_x met on the schematic: 62.39 mV (at least 50) at ff_cold_wcs ibias_scale=0.95 vdd=3.0; 6 values from 62.39 to 150.06<br>margin_input met on the schematic: 171.72 mV (at least 50) at ff_cold_wcs ibias_scale=0.95 vdd=3.0; 6 values from 171.72 to 218.84<br>margin_drain met on the schematic: 246.39 mV (at least 50) at ff_cold_wcs ibias_scale=0.95 vdd=3.6; 6 values from 246.39 to 318.74<br>margin_tail met on the schematic: 195.93 mV (at least 50) at ff_cold_wcs ibias_scale=1.05 vdd=3.0; 6 values from 195.93 to 1000.9<br>margin_bias met on the schematic: 144.65 mV (at least 50) at ff_cold_wcs ibias_scale=0.95 vdd=3.0; 6 values from 144.65 to 171.12 | met | `signoff sim crossings/lahar.toml linearity --corner ff_cold_wcs` |
| loop_multiplier | ff_cold_wcs | pm_multiplier met on the schematic: 69.384 deg (at least 55) at ff_cold_wcs | met | `signoff sim crossings/lahar.toml loop_multiplier --corner ff_cold_wcs` |
| loop_preamp | ff_cold_wcs | pm_preamp met on the schematic: 93.78 deg (at least 55) at ff_cold_wcs<br>pm_preamp_source met on the schematic: 78.645 deg (at least 55) at ff_cold_wcs rbridge=2500; 2 values from 78.645 to 89.892 | met | `signoff sim crossings/lahar.toml loop_preamp --corner ff_cold_wcs` |
| loop_preamp_cm | ff_cold_wcs | pm_preamp_cm met on the schematic: 74.87 deg (at least 55) at ff_cold_wcs | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner ff_cold_wcs` |
| loop_lowpass | ff_cold_wcs | pm_lowpass met on the schematic: 70.538 deg (at least 55) at ff_cold_wcs<br>pm_lowpass_q met on the schematic: 70.538 deg (at least 55) at ff_cold_wcs | met | `signoff sim crossings/lahar.toml loop_lowpass --corner ff_cold_wcs` |
| loop_vrefo | ff_cold_wcs | pm_vrefo met on the schematic: 94.851 deg (at least 55) at ff_cold_wcs<br>pm_vrefo_ibias met on the schematic: 91.786 deg (at least 55) at ff_cold_wcs ibias_scale=0.95; 2 values from 91.786 to 97.23 | met | `signoff sim crossings/lahar.toml loop_vrefo --corner ff_cold_wcs` |
| noise | ff_cold_wcs | noise met on the schematic: 15.09649 nV/rtHz (at most 40) at ff_cold_wcs<br>noise_stretch met on the schematic: 15.09649 nV/rtHz (at most 25) at ff_cold_wcs<br>noise_q met on the schematic: 15.09649 nV/rtHz (at most 40) at ff_cold_wcs | met | `signoff sim crossings/lahar.toml noise --corner ff_cold_wcs` |
| linearity | ss_hot_bcs | nonlinearity met on the schematic: 0.6387 % (at most 2) at ss_hot_bcs vdd=3.0; 2 values from 0.6225 to 0.6387<br>nonlinearity_ibias met on the schematic: 0.777 % (at most 2) at ss_hot_bcs ibias_scale=0.95 vdd=3.0; 4 values from 0.5145 to 0.777<br>margin_x met on the schematic: 68.27 mV (at least 50) at ss_hot_bcs ibias_scale=0.95 vdd=3.0; 6 values from 68.27 to 154.72<br>margin_input met on the schematic: 222.58 mV (at least 50) at ss_hot_bcs ibias_scale=0.95 vdd=3.0; 6 values from 222.58 to 270.95<br>margin_drain met on the schematic: 145.57 mV (at least 50) at ss_hot_bcs ibias_scale=0.95 vdd=3.6; 6 values from 145.57 to 226.56<br>margin_tail met on the schematic: 243.69 mV (at least 50) at ss_hot_bcs ibias_scale=1.05 vdd=3.0; 6 values from 243.69 to 1038.9<br>margin_bias met on the schematic: 65.88 mV (at least 50) at ss_hot_bcs ibias_scale=0.95 vdd=3.0; 6 values from 65.88 to 89.44 | met | `signoff sim crossings/lahar.toml linearity --corner ss_hot_bcs` |
| loop_multiplier | ss_hot_bcs | pm_multiplier met on the schematic: 63.065 deg (at least 55) at ss_hot_bcs | met | `signoff sim crossings/lahar.toml loop_multiplier --corner ss_hot_bcs` |
| loop_preamp | ss_hot_bcs | pm_preamp met on the schematic: 87.746 deg (at least 55) at ss_hot_bcs<br>pm_preamp_source met on the schematic: 71.622 deg (at least 55) at ss_hot_bcs rbridge=2500; 2 values from 71.622 to 83.843 | met | `signoff sim crossings/lahar.toml loop_preamp --corner ss_hot_bcs` |
| loop_preamp_cm | ss_hot_bcs | pm_preamp_cm met on the schematic: 61.813 deg (at least 55) at ss_hot_bcs | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner ss_hot_bcs` |
| loop_lowpass | ss_hot_bcs | pm_lowpass met on the schematic: 69.11 deg (at least 55) at ss_hot_bcs<br>pm_lowpass_q met on the schematic: 69.11 deg (at least 55) at ss_hot_bcs | met | `signoff sim crossings/lahar.toml loop_lowpass --corner ss_hot_bcs` |
| loop_vrefo | ss_hot_bcs | pm_vrefo met on the schematic: 80.048 deg (at least 55) at ss_hot_bcs<br>pm_vrefo_ibias met on the schematic: 77.706 deg (at least 55) at ss_hot_bcs ibias_scale=0.95; 2 values from 77.706 to 82.122 | met | `signoff sim crossings/lahar.toml loop_vrefo --corner ss_hot_bcs` |
| noise | ss_hot_bcs | noise met on the schematic: 26.56273 nV/rtHz (at most 40) at ss_hot_bcs<br>noise_stretch missed on the schematic: 26.56273 nV/rtHz (at most 25) at ss_hot_bcs<br>noise_q met on the schematic: 26.56273 nV/rtHz (at most 40) at ss_hot_bcs | met | `signoff sim crossings/lahar.toml noise --corner ss_hot_bcs` |
| linearity | tt_cold_low | nonlinearity met on the schematic: 0.3172 % (at most 2) at tt_cold_low vdd=3.6; 2 values from 0.2837 to 0.3172<br>nonlinearity_ibias met on the schematic: 0.4328 % (at most 2) at tt_cold_low ibias_scale=0.95 vdd=3.6; 4 values from 0.27 to 0.4328<br>margin_x met on the schematic: 63.01 mV (at least 50) at tt_cold_low ibias_scale=0.95 vdd=3.0; 6 values from 63.01 to 149.46<br>margin_input met on the schematic: 180.37 mV (at least 50) at tt_cold_low ibias_scale=0.95 vdd=3.0; 6 values from 180.37 to 227.42<br>margin_drain met on the schematic: 241.62 mV (at least 50) at tt_cold_low ibias_scale=0.95 vdd=3.6; 6 values from 241.62 to 314<br>margin_tail met on the schematic: 210.8 mV (at least 50) at tt_cold_low ibias_scale=1.05 vdd=3.0; 6 values from 210.8 to 1015.1<br>margin_bias met on the schematic: 137.15 mV (at least 50) at tt_cold_low ibias_scale=0.95 vdd=3.0; 6 values from 137.15 to 162.91 | met | `signoff sim crossings/lahar.toml linearity --corner tt_cold_low` |
| loop_multiplier | tt_cold_low | pm_multiplier met on the schematic: 63.779 deg (at least 55) at tt_cold_low | met | `signoff sim crossings/lahar.toml loop_multiplier --corner tt_cold_low` |
| loop_preamp | tt_cold_low | pm_preamp met on the schematic: 90.641 deg (at least 55) at tt_cold_low<br>pm_preamp_source met on the schematic: 73.924 deg (at least 55) at tt_cold_low rbridge=2500; 2 values from 73.924 to 86.092 | met | `signoff sim crossings/lahar.toml loop_preamp --corner tt_cold_low` |
| loop_preamp_cm | tt_cold_low | pm_preamp_cm met on the schematic: 70.932 deg (at least 55) at tt_cold_low | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner tt_cold_low` |
| loop_lowpass | tt_cold_low | pm_lowpass met on the schematic: 72.981 deg (at least 55) at tt_cold_low<br>pm_lowpass_q met on the schematic: 72.981 deg (at least 55) at tt_cold_low | met | `signoff sim crossings/lahar.toml loop_lowpass --corner tt_cold_low` |
| loop_vrefo | tt_cold_low | pm_vrefo met on the schematic: 92.504 deg (at least 55) at tt_cold_low<br>pm_vrefo_ibias met on the schematic: 89.977 deg (at least 55) at tt_cold_low ibias_scale=0.95; 2 values from 89.977 to 94.56 | met | `signoff sim crossings/lahar.toml loop_vrefo --corner tt_cold_low` |
| noise | tt_cold_low | noise met on the schematic: 15.40089 nV/rtHz (at most 40) at tt_cold_low<br>noise_stretch met on the schematic: 15.40089 nV/rtHz (at most 25) at tt_cold_low<br>noise_q met on the schematic: 15.40089 nV/rtHz (at most 40) at tt_cold_low | met | `signoff sim crossings/lahar.toml noise --corner tt_cold_low` |
| linearity | tt_hot_low | nonlinearity met on the schematic: 0.6437 % (at most 2) at tt_hot_low vdd=3.0; 2 values from 0.6252 to 0.6437<br>nonlinearity_ibias met on the schematic: 0.7875 % (at most 2) at tt_hot_low ibias_scale=0.95 vdd=3.0; 4 values from 0.5136 to 0.7875<br>margin_x met on the schematic: 62.04 mV (at least 50) at tt_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 62.04 to 149.06<br>margin_input met on the schematic: 215.06 mV (at least 50) at tt_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 215.06 to 263.37<br>margin_drain met on the schematic: 158.53 mV (at least 50) at tt_hot_low ibias_scale=0.95 vdd=3.6; 6 values from 158.53 to 239.37<br>margin_tail met on the schematic: 234.49 mV (at least 50) at tt_hot_low ibias_scale=1.05 vdd=3.0; 6 values from 234.49 to 1029.1<br>margin_bias met on the schematic: 74.81 mV (at least 50) at tt_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 74.81 to 99.19 | met | `signoff sim crossings/lahar.toml linearity --corner tt_hot_low` |
| loop_multiplier | tt_hot_low | pm_multiplier met on the schematic: 66.894 deg (at least 55) at tt_hot_low | met | `signoff sim crossings/lahar.toml loop_multiplier --corner tt_hot_low` |
| loop_preamp | tt_hot_low | pm_preamp met on the schematic: 90.495 deg (at least 55) at tt_hot_low<br>pm_preamp_source met on the schematic: 76.851 deg (at least 55) at tt_hot_low rbridge=2500; 2 values from 76.851 to 87.44 | met | `signoff sim crossings/lahar.toml loop_preamp --corner tt_hot_low` |
| loop_preamp_cm | tt_hot_low | pm_preamp_cm met on the schematic: 68.335 deg (at least 55) at tt_hot_low | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner tt_hot_low` |
| loop_lowpass | tt_hot_low | pm_lowpass met on the schematic: 77.203 deg (at least 55) at tt_hot_low<br>pm_lowpass_q met on the schematic: 77.203 deg (at least 55) at tt_hot_low | met | `signoff sim crossings/lahar.toml loop_lowpass --corner tt_hot_low` |
| loop_vrefo | tt_hot_low | pm_vrefo met on the schematic: 81.764 deg (at least 55) at tt_hot_low<br>pm_vrefo_ibias met on the schematic: 78.896 deg (at least 55) at tt_hot_low ibias_scale=0.95; 2 values from 78.896 to 84.318 | met | `signoff sim crossings/lahar.toml loop_vrefo --corner tt_hot_low` |
| noise | tt_hot_low | noise met on the schematic: 25.30864 nV/rtHz (at most 40) at tt_hot_low<br>noise_stretch missed on the schematic: 25.30864 nV/rtHz (at most 25) at tt_hot_low<br>noise_q met on the schematic: 25.30864 nV/rtHz (at most 40) at tt_hot_low | met | `signoff sim crossings/lahar.toml noise --corner tt_hot_low` |
