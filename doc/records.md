# Model records

This file is written by `make records` (scripts/records.tcl) and is not edited by hand. It comes from commit 818d421 and the parameter file tests/cases/model/typical.params, run in the real-number model under Icarus Verilog with a step of 100 ns. The .noise input figure given to it was 22.3 nV/rtHz. You can write it again with `make records PARAMS=tests/cases/model/typical.params NOISE_NV=22.3`.

The model's conversion gain G is 38.953 V/V, from in-phase runs of 20 mV of both signs without noise, averaged over the last 40 of 80 carrier cycles.

## Output noise

The output (OUT less VREFO) was recorded for 1 s with zero input and the reference running, with noise seed 1, sampled every 10 us after 10 ms of settling. Its density was estimated by Welch's method with Hann windows of 24.41 Hz resolution. The density near DC is the average from 10 to 200 Hz, referred to DC through the model's lowpass pole. The RMS is taken from the first bin to 1000 Hz. The expected output density is sqrt(2) times G times the input density, because the sine reference folds both sidebands of the carrier onto DC. A figure meets its comparison within 15 % of the expected one.

| Figure | Measured | Input density | Expected | Deviation | Verdict |
|---|---|---|---|---|---|
| density near DC | 1.17 uV/rtHz | 20.00 nV/rtHz (model preamp_noise) | 1.102 uV/rtHz | +6.2 % | met |
| RMS to 1000 Hz | 30.82 uV | 20.00 nV/rtHz (model preamp_noise) | 30.52 uV | +1.0 % | met |
| density near DC | 1.17 uV/rtHz | 22.30 nV/rtHz (.noise input figure) | 1.228 uV/rtHz | -4.7 % | met |
| RMS to 1000 Hz | 30.82 uV | 22.30 nV/rtHz (.noise input figure) | 34.03 uV | -9.5 % | met |

## Linearity surface

The DC output was taken without noise over a grid of 11 in-phase amplitudes to 20 mV by 11 reference amplitudes to 0.4 V differential peak, each from a run of 80 carrier cycles. The best fit k·a·r + c has k = 97.3496 per volt and c = -19.142 mV. The worst deviation from it is 0.117 % of full-scale output, against the specification's limit of 2 % (met). The table gives every deviation in percent of full scale.

| Reference \ amplitude | -20 mV | -16 mV | -12 mV | -8 mV | -4 mV | +0 mV | +4 mV | +8 mV | +12 mV | +16 mV | +20 mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -0.40 V | +0.035 | -0.076 | -0.117 | -0.107 | -0.062 | -0.000 | +0.062 | +0.107 | +0.117 | +0.076 | -0.035 |
| -0.32 V | +0.097 | -0.006 | -0.052 | -0.058 | -0.036 | -0.000 | +0.036 | +0.058 | +0.052 | +0.006 | -0.097 |
| -0.24 V | +0.113 | +0.028 | -0.015 | -0.027 | -0.019 | -0.000 | +0.019 | +0.027 | +0.015 | -0.028 | -0.113 |
| -0.16 V | +0.094 | +0.034 | +0.001 | -0.011 | -0.009 | -0.000 | +0.009 | +0.011 | -0.001 | -0.034 | -0.094 |
| -0.08 V | +0.053 | +0.022 | +0.004 | -0.003 | -0.003 | -0.000 | +0.003 | +0.003 | -0.004 | -0.022 | -0.053 |
| +0.00 V | +0.000 | +0.000 | +0.000 | +0.000 | -0.000 | -0.000 | -0.000 | +0.000 | +0.000 | +0.000 | +0.000 |
| +0.08 V | -0.053 | -0.022 | -0.004 | +0.003 | +0.003 | -0.000 | -0.003 | -0.003 | +0.004 | +0.022 | +0.053 |
| +0.16 V | -0.094 | -0.034 | -0.001 | +0.011 | +0.009 | -0.000 | -0.009 | -0.011 | +0.001 | +0.034 | +0.094 |
| +0.24 V | -0.113 | -0.028 | +0.015 | +0.027 | +0.019 | -0.000 | -0.019 | -0.027 | -0.015 | +0.028 | +0.113 |
| +0.32 V | -0.097 | +0.006 | +0.052 | +0.058 | +0.036 | -0.000 | -0.036 | -0.058 | -0.052 | -0.006 | +0.097 |
| +0.40 V | -0.035 | +0.076 | +0.117 | +0.107 | +0.062 | -0.000 | -0.062 | -0.107 | -0.117 | -0.076 | +0.035 |

## Full-scale spectrum

The output was recorded with 20 mV in phase and the model's own noise for 1000 carrier cycles after 10 ms of settling, and each amplitude is taken over those whole cycles. The 2f ripple is compared with G times the amplitude, taken through the model's lowpass pole at 1000 Hz, and meets its comparison within 5 %. The higher harmonics are given for information.

| Component | Amplitude | Expected | Deviation | Verdict |
|---|---|---|---|---|
| DC | 759.924 mV | | | |
| 20 kHz ripple | 38.9240 mV | 38.9047 mV | +0.05 % | met |
| 40 kHz | 0.007779 mV | | | |
| 60 kHz | 9.872e-05 mV | | | |
