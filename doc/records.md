# Model records

This file is written by `make records` (scripts/records.tcl) and is not edited by hand. It comes from commit 99be888 and the parameter file build/records/model/spec/model/tt/model.params, run in the real-number model under Icarus Verilog with a step of 100 ns. The .noise input figure given to it was 19.523 nV/rtHz. You can write it again with `make records`, which takes both from the model and noise benches at one corner (RECORD_CORNER).

The model's conversion gain G is 39.629 V/V, from in-phase runs of 20 mV of both signs without noise, averaged over the last 40 of 80 carrier cycles.

## Output noise

The output (OUT less VREFO) was recorded for 1 s with zero input and the reference running, with noise seed 1, sampled every 10 us after 10 ms of settling. Its density was estimated by Welch's method with Hann windows of 24.41 Hz resolution. The density near DC is the average from 10 to 200 Hz, referred to DC through the model's lowpass pole. The RMS is taken from the first bin to 1000 Hz. The expected output density is sqrt(2) times G times the input density, because the sine reference folds both sidebands of the carrier onto DC. A figure meets its comparison within 15 % of the expected one.

| Figure | Measured | Input density | Expected | Deviation | Verdict |
|---|---|---|---|---|---|
| density near DC | 1.173 uV/rtHz | 19.52 nV/rtHz (model preamp_noise) | 1.094 uV/rtHz | +7.2 % | met |
| RMS to 1000 Hz | 30.92 uV | 19.52 nV/rtHz (model preamp_noise) | 30.33 uV | +1.9 % | met |
| density near DC | 1.173 uV/rtHz | 19.52 nV/rtHz (.noise input figure) | 1.094 uV/rtHz | +7.2 % | met |
| RMS to 1000 Hz | 30.92 uV | 19.52 nV/rtHz (.noise input figure) | 30.33 uV | +1.9 % | met |

## Linearity surface

The DC output was taken without noise over a grid of 11 in-phase amplitudes to 20 mV by 11 reference amplitudes to 0.4 V differential peak, each from a run of 80 carrier cycles. The best fit k·a·r + c has k = 99.3934 per volt and c = 0.279 mV. The worst deviation from it is 0.323 % of full-scale output, against the specification's limit of 2 % (met). The table gives every deviation in percent of full scale.

| Reference \ amplitude | -20 mV | -16 mV | -12 mV | -8 mV | -4 mV | +0 mV | +4 mV | +8 mV | +12 mV | +16 mV | +20 mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -0.40 V | -0.323 | -0.075 | +0.050 | +0.084 | +0.058 | -0.000 | -0.058 | -0.084 | -0.050 | +0.075 | +0.323 |
| -0.32 V | -0.119 | +0.052 | +0.124 | +0.124 | +0.074 | -0.000 | -0.074 | -0.124 | -0.124 | -0.052 | +0.119 |
| -0.24 V | -0.007 | +0.104 | +0.142 | +0.125 | +0.072 | -0.000 | -0.072 | -0.125 | -0.142 | -0.104 | +0.007 |
| -0.16 V | +0.034 | +0.101 | +0.118 | +0.099 | +0.056 | -0.000 | -0.056 | -0.099 | -0.118 | -0.101 | -0.034 |
| -0.08 V | +0.029 | +0.060 | +0.066 | +0.054 | +0.030 | -0.000 | -0.030 | -0.054 | -0.066 | -0.060 | -0.029 |
| +0.00 V | -0.000 | -0.000 | -0.000 | -0.000 | -0.000 | -0.000 | -0.000 | -0.000 | -0.000 | -0.000 | -0.000 |
| +0.08 V | -0.029 | -0.060 | -0.066 | -0.054 | -0.030 | -0.000 | +0.030 | +0.054 | +0.066 | +0.060 | +0.029 |
| +0.16 V | -0.034 | -0.101 | -0.118 | -0.099 | -0.056 | -0.000 | +0.056 | +0.099 | +0.118 | +0.101 | +0.034 |
| +0.24 V | +0.007 | -0.104 | -0.142 | -0.125 | -0.072 | -0.000 | +0.072 | +0.125 | +0.142 | +0.104 | -0.007 |
| +0.32 V | +0.119 | -0.052 | -0.124 | -0.124 | -0.074 | -0.000 | +0.074 | +0.124 | +0.124 | +0.052 | -0.119 |
| +0.40 V | +0.323 | +0.075 | -0.050 | -0.084 | -0.058 | -0.000 | +0.058 | +0.084 | +0.050 | -0.075 | -0.323 |

## Full-scale spectrum

The output was recorded with 20 mV in phase and the model's own noise for 1000 carrier cycles after 10 ms of settling, and each amplitude is taken over those whole cycles. The 2f ripple is compared with G times the amplitude, taken through the model's lowpass pole at 1003.11 Hz, and meets its comparison within 5 %. The higher harmonics are given for information.

| Component | Amplitude | Expected | Deviation | Verdict |
|---|---|---|---|---|
| DC | 792.855 mV | | | |
| 20 kHz ripple | 39.5543 mV | 39.7021 mV | -0.37 % | met |
| 40 kHz | 0.07462 mV | | | |
| 60 kHz | 9.934e-05 mV | | | |

## Parameters

The model ran with these parameters, in SI units.

| Parameter | Value |
|---|---|
| preamp_gain | -19.9831 |
| preamp_pole_hz | 3.39782e+06 |
| preamp_noise | 1.95228e-08 |
| mult_k | 0.78237 |
| mult_x_offset | -1.17246e-10 |
| mult_y_offset | 5.00443e-11 |
| mult_out_offset | -2.17898e-05 |
| mult_cubic_x | -0.0527011 |
| mult_cubic_y | -0.0402205 |
| lowpass_gain | -12.8169 |
| lowpass_pole_hz | 1003.11 |
| vrefo | 1.64985 |
