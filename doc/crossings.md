# Crossing runs

This file is written by `make crossings` (scripts/crossings.tcl) and is not edited by hand.
Each bench ran once at each crossing that the corners of the specification leave out, from commit e4c5b43, with the corners of crossings/lahar.toml. Each row line gives the worst figure over the bench's points, and a stretch row gates nothing.

| Bench | Crossing | Rows | Verdict | Run |
|---|---|---|---|---|
| linearity | ss_cold | nonlinearity met on the schematic: 0.4891 % (at most 2) at ss_cold vdd=3.6; 2 values from 0.2838 to 0.4891<br>nonlinearity_ibias met on the schematic: 0.6268 % (at most 2) at ss_cold ibias_scale=0.95 vdd=3.6; 4 values from 0.2533 to 0.6268<br>margin_x met on the schematic: 71.31 mV (at least 50) at ss_cold ibias_scale=0.95 vdd=3.0; 6 values from 71.31 to 158.75<br>margin_input met on the schematic: 182.83 mV (at least 50) at ss_cold ibias_scale=0.95 vdd=3.0; 6 values from 182.83 to 230.18<br>margin_drain met on the schematic: 251.12 mV (at least 50) at ss_cold ibias_scale=0.95 vdd=3.6; 6 values from 251.12 to 323.78<br>margin_tail met on the schematic: 191.97 mV (at least 50) at ss_cold ibias_scale=1.05 vdd=3.0; 6 values from 191.97 to 996.84<br>margin_bias met on the schematic: 133.34 mV (at least 50) at ss_cold ibias_scale=0.95 vdd=3.0; 6 values from 133.34 to 158.74 | met | `signoff sim crossings/lahar.toml linearity --corner` |
| loop_multiplier | ss_cold | pm_multiplier met on the schematic: 62.065 deg (at least 55) at ss_cold | met | `signoff sim crossings/lahar.toml loop_multiplier --corner` |
| loop_preamp_cm | ss_cold | pm_preamp_cm met on the schematic: 65.565 deg (at least 55) at ss_cold | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner` |
| loop_lowpass | ss_cold | pm_lowpass met on the schematic: 86.739 deg (at least 55) at ss_cold | met | `signoff sim crossings/lahar.toml loop_lowpass --corner` |
| loop_vrefo | ss_cold | error: SIGNOFF ERROR: there is no bench loop_vrefo; there are: channel, gain, gain_skew, rejection, linearity, noise, offset, loop_preamp, loop_preamp_cm, loop_lowpass, loop_multiplier | did not run | `signoff sim crossings/lahar.toml loop_vrefo --corner` |
| noise | ss_cold | noise met on the schematic: 18.54823 nV/rtHz (at most 40) at ss_cold<br>noise_stretch met on the schematic: 18.54823 nV/rtHz (at most 25) at ss_cold | met | `signoff sim crossings/lahar.toml noise --corner` |
| linearity | ff_hot_low | nonlinearity met on the schematic: 0.5992 % (at most 2) at ff_hot_low vdd=3.0; 2 values from 0.581 to 0.5992<br>nonlinearity_ibias met on the schematic: 0.7371 % (at most 2) at ff_hot_low ibias_scale=0.95 vdd=3.0; 4 values from 0.4743 to 0.7371<br>margin_x met on the schematic: 73.15 mV (at least 50) at ff_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 73.15 to 162.48<br>margin_input met on the schematic: 207.73 mV (at least 50) at ff_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 207.73 to 255.68<br>margin_drain met on the schematic: 165.55 mV (at least 50) at ff_hot_low ibias_scale=0.95 vdd=3.6; 6 values from 165.55 to 246.96<br>margin_tail met on the schematic: 201.76 mV (at least 50) at ff_hot_low ibias_scale=1.05 vdd=3.0; 6 values from 201.76 to 999.63<br>margin_bias met on the schematic: 78.6 mV (at least 50) at ff_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 78.6 to 98.82 | met | `signoff sim crossings/lahar.toml linearity --corner` |
| loop_multiplier | ff_hot_low | pm_multiplier met on the schematic: 68.118 deg (at least 55) at ff_hot_low | met | `signoff sim crossings/lahar.toml loop_multiplier --corner` |
| loop_preamp_cm | ff_hot_low | pm_preamp_cm met on the schematic: 61.956 deg (at least 55) at ff_hot_low | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner` |
| loop_lowpass | ff_hot_low | pm_lowpass met on the schematic: 79.259 deg (at least 55) at ff_hot_low | met | `signoff sim crossings/lahar.toml loop_lowpass --corner` |
| loop_vrefo | ff_hot_low | error: SIGNOFF ERROR: there is no bench loop_vrefo; there are: channel, gain, gain_skew, rejection, linearity, noise, offset, loop_preamp, loop_preamp_cm, loop_lowpass, loop_multiplier | did not run | `signoff sim crossings/lahar.toml loop_vrefo --corner` |
| noise | ff_hot_low | noise met on the schematic: 27.17827 nV/rtHz (at most 40) at ff_hot_low<br>noise_stretch missed on the schematic: 27.17827 nV/rtHz (at most 25) at ff_hot_low | met | `signoff sim crossings/lahar.toml noise --corner` |
| linearity | ff_cold_wcs | nonlinearity met on the schematic: 0.3541 % (at most 2) at ff_cold_wcs vdd=3.0; 2 values from 0.3353 to 0.3541<br>nonlinearity_ibias met on the schematic: 0.455 % (at most 2) at ff_cold_wcs ibias_scale=1.05 vdd=3.0; 4 values from 0.2741 to 0.455<br>margin_x met on the schematic: 73.04 mV (at least 50) at ff_cold_wcs ibias_scale=0.95 vdd=3.0; 6 values from 73.04 to 162.54<br>margin_input met on the schematic: 168.53 mV (at least 50) at ff_cold_wcs ibias_scale=0.95 vdd=3.0; 6 values from 168.53 to 215.63<br>margin_drain met on the schematic: 252.23 mV (at least 50) at ff_cold_wcs ibias_scale=0.95 vdd=3.6; 6 values from 252.23 to 325.29<br>margin_tail met on the schematic: 167.29 mV (at least 50) at ff_cold_wcs ibias_scale=1.05 vdd=3.0; 6 values from 167.29 to 974.96<br>margin_bias met on the schematic: 144.65 mV (at least 50) at ff_cold_wcs ibias_scale=0.95 vdd=3.0; 6 values from 144.65 to 171.12 | met | `signoff sim crossings/lahar.toml linearity --corner` |
| loop_multiplier | ff_cold_wcs | pm_multiplier met on the schematic: 65.88 deg (at least 55) at ff_cold_wcs | met | `signoff sim crossings/lahar.toml loop_multiplier --corner` |
| loop_preamp_cm | ff_cold_wcs | pm_preamp_cm met on the schematic: 68.015 deg (at least 55) at ff_cold_wcs | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner` |
| loop_lowpass | ff_cold_wcs | pm_lowpass met on the schematic: 92.158 deg (at least 55) at ff_cold_wcs | met | `signoff sim crossings/lahar.toml loop_lowpass --corner` |
| loop_vrefo | ff_cold_wcs | error: SIGNOFF ERROR: there is no bench loop_vrefo; there are: channel, gain, gain_skew, rejection, linearity, noise, offset, loop_preamp, loop_preamp_cm, loop_lowpass, loop_multiplier | did not run | `signoff sim crossings/lahar.toml loop_vrefo --corner` |
| noise | ff_cold_wcs | noise met on the schematic: 17.51986 nV/rtHz (at most 40) at ff_cold_wcs<br>noise_stretch met on the schematic: 17.51986 nV/rtHz (at most 25) at ff_cold_wcs | met | `signoff sim crossings/lahar.toml noise --corner` |
| linearity | ss_hot_bcs | nonlinearity met on the schematic: 0.6104 % (at most 2) at ss_hot_bcs vdd=3.0; 2 values from 0.5947 to 0.6104<br>nonlinearity_ibias met on the schematic: 0.7434 % (at most 2) at ss_hot_bcs ibias_scale=0.95 vdd=3.0; 4 values from 0.4908 to 0.7434<br>margin_x met on the schematic: 76.95 mV (at least 50) at ss_hot_bcs ibias_scale=0.95 vdd=3.0; 6 values from 76.95 to 164.94<br>margin_input met on the schematic: 220.18 mV (at least 50) at ss_hot_bcs ibias_scale=0.95 vdd=3.0; 6 values from 220.18 to 268.47<br>margin_drain met on the schematic: 151.51 mV (at least 50) at ss_hot_bcs ibias_scale=0.95 vdd=3.6; 6 values from 151.51 to 233.12<br>margin_tail met on the schematic: 221.61 mV (at least 50) at ss_hot_bcs ibias_scale=1.05 vdd=3.0; 6 values from 221.61 to 1018.7<br>margin_bias met on the schematic: 65.88 mV (at least 50) at ss_hot_bcs ibias_scale=0.95 vdd=3.0; 6 values from 65.88 to 89.44 | met | `signoff sim crossings/lahar.toml linearity --corner` |
| loop_multiplier | ss_hot_bcs | pm_multiplier met on the schematic: 65.217 deg (at least 55) at ss_hot_bcs | met | `signoff sim crossings/lahar.toml loop_multiplier --corner` |
| loop_preamp_cm | ss_hot_bcs | pm_preamp_cm met on the schematic: 60.332 deg (at least 55) at ss_hot_bcs | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner` |
| loop_lowpass | ss_hot_bcs | pm_lowpass met on the schematic: 73.361 deg (at least 55) at ss_hot_bcs | met | `signoff sim crossings/lahar.toml loop_lowpass --corner` |
| loop_vrefo | ss_hot_bcs | error: SIGNOFF ERROR: there is no bench loop_vrefo; there are: channel, gain, gain_skew, rejection, linearity, noise, offset, loop_preamp, loop_preamp_cm, loop_lowpass, loop_multiplier | did not run | `signoff sim crossings/lahar.toml loop_vrefo --corner` |
| noise | ss_hot_bcs | noise met on the schematic: 29.53469 nV/rtHz (at most 40) at ss_hot_bcs<br>noise_stretch missed on the schematic: 29.53469 nV/rtHz (at most 25) at ss_hot_bcs | met | `signoff sim crossings/lahar.toml noise --corner` |
| linearity | tt_cold_low | nonlinearity met on the schematic: 0.3409 % (at most 2) at tt_cold_low vdd=3.6; 2 values from 0.2874 to 0.3409<br>nonlinearity_ibias met on the schematic: 0.4655 % (at most 2) at tt_cold_low ibias_scale=0.95 vdd=3.6; 4 values from 0.2609 to 0.4655<br>margin_x met on the schematic: 73.47 mV (at least 50) at tt_cold_low ibias_scale=0.95 vdd=3.0; 6 values from 73.47 to 161.71<br>margin_input met on the schematic: 177.59 mV (at least 50) at tt_cold_low ibias_scale=0.95 vdd=3.0; 6 values from 177.59 to 224.59<br>margin_drain met on the schematic: 247.43 mV (at least 50) at tt_cold_low ibias_scale=0.95 vdd=3.6; 6 values from 247.43 to 320.51<br>margin_tail met on the schematic: 182.91 mV (at least 50) at tt_cold_low ibias_scale=1.05 vdd=3.0; 6 values from 182.91 to 989.83<br>margin_bias met on the schematic: 137.15 mV (at least 50) at tt_cold_low ibias_scale=0.95 vdd=3.0; 6 values from 137.15 to 162.91 | met | `signoff sim crossings/lahar.toml linearity --corner` |
| loop_multiplier | tt_cold_low | pm_multiplier met on the schematic: 60.819 deg (at least 55) at tt_cold_low | met | `signoff sim crossings/lahar.toml loop_multiplier --corner` |
| loop_preamp_cm | tt_cold_low | pm_preamp_cm met on the schematic: 64.778 deg (at least 55) at tt_cold_low | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner` |
| loop_lowpass | tt_cold_low | pm_lowpass met on the schematic: 87.194 deg (at least 55) at tt_cold_low | met | `signoff sim crossings/lahar.toml loop_lowpass --corner` |
| loop_vrefo | tt_cold_low | error: SIGNOFF ERROR: there is no bench loop_vrefo; there are: channel, gain, gain_skew, rejection, linearity, noise, offset, loop_preamp, loop_preamp_cm, loop_lowpass, loop_multiplier | did not run | `signoff sim crossings/lahar.toml loop_vrefo --corner` |
| noise | tt_cold_low | noise met on the schematic: 17.94832 nV/rtHz (at most 40) at tt_cold_low<br>noise_stretch met on the schematic: 17.94832 nV/rtHz (at most 25) at tt_cold_low | met | `signoff sim crossings/lahar.toml noise --corner` |
| linearity | tt_hot_low | nonlinearity met on the schematic: 0.6145 % (at most 2) at tt_hot_low vdd=3.0; 2 values from 0.5965 to 0.6145<br>nonlinearity_ibias met on the schematic: 0.7526 % (at most 2) at tt_hot_low ibias_scale=0.95 vdd=3.0; 4 values from 0.4893 to 0.7526<br>margin_x met on the schematic: 70.78 mV (at least 50) at tt_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 70.78 to 159.35<br>margin_input met on the schematic: 212.54 mV (at least 50) at tt_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 212.54 to 260.77<br>margin_drain met on the schematic: 164.47 mV (at least 50) at tt_hot_low ibias_scale=0.95 vdd=3.6; 6 values from 164.47 to 245.93<br>margin_tail met on the schematic: 212.16 mV (at least 50) at tt_hot_low ibias_scale=1.05 vdd=3.0; 6 values from 212.16 to 1008.7<br>margin_bias met on the schematic: 74.81 mV (at least 50) at tt_hot_low ibias_scale=0.95 vdd=3.0; 6 values from 74.81 to 99.19 | met | `signoff sim crossings/lahar.toml linearity --corner` |
| loop_multiplier | tt_hot_low | pm_multiplier met on the schematic: 69.593 deg (at least 55) at tt_hot_low | met | `signoff sim crossings/lahar.toml loop_multiplier --corner` |
| loop_preamp_cm | tt_hot_low | pm_preamp_cm met on the schematic: 62.846 deg (at least 55) at tt_hot_low | met | `signoff sim crossings/lahar.toml loop_preamp_cm --corner` |
| loop_lowpass | tt_hot_low | pm_lowpass met on the schematic: 78.808 deg (at least 55) at tt_hot_low | met | `signoff sim crossings/lahar.toml loop_lowpass --corner` |
| loop_vrefo | tt_hot_low | error: SIGNOFF ERROR: there is no bench loop_vrefo; there are: channel, gain, gain_skew, rejection, linearity, noise, offset, loop_preamp, loop_preamp_cm, loop_lowpass, loop_multiplier | did not run | `signoff sim crossings/lahar.toml loop_vrefo --corner` |
| noise | tt_hot_low | noise met on the schematic: 28.10689 nV/rtHz (at most 40) at tt_hot_low<br>noise_stretch missed on the schematic: 28.10689 nV/rtHz (at most 25) at tt_hot_low | met | `signoff sim crossings/lahar.toml noise --corner` |
