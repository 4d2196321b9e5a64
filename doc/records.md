# Model records

This file is written by `make records` (scripts/records.tcl) and is not edited by hand. It comes from commit 527a48f and the model bench folder build/records/model/spec/model/tt, whose model.params and .noise of OUT less VREFO at rest it reads, run in the real-number model under Icarus Verilog with a step of 100 ns unless a record names another. You can write it again with `make records`, which runs the model bench at one corner (RECORD_CORNER).

The model's conversion gain G is 39.630 V/V on OUT and 39.630 V/V on OUTQ, from runs of 20 mV of both signs without noise, in phase and 90 degrees ahead, averaged over the last 40 of 80 carrier cycles.

## Output noise

Each record is of OUT less VREFO with zero input and noise seed 1, after 10 ms of settling. Its density was estimated by Welch's method with Hann windows that overlap by half. Each figure is the density over the bins from half to twice its frequency, against the expected density over the same bins, and meets its comparison within 15 %. The spread is one sigma of the measured density, half the relative spread of the band's power over its bins and segments.

With both carriers at rest the multiplier passes no preamp noise, so the record holds the lowpass noise alone: the white and flicker terms fitted to the transistors' .noise of OUT less VREFO with both carriers at rest. It is compared with that .noise. With the reference running, the preamp's own density is mixed to DC as well, and the expected density adds sqrt(2) G e_n through the lowpass pole to the .noise at rest, with G at the record's step.

| Record | Length, step, sample | Frequency | Model | Spread | Expected | Deviation | Verdict |
|---|---|---|---|---|---|---|---|
| carriers at rest | 10 s, 10 us, 100 us | 10 Hz | 17.8 uV/rtHz | ±3.0 % | 18.2 uV/rtHz | -2.2 % | met |
| carriers at rest | 10 s, 10 us, 100 us | 100 Hz | 5.054 uV/rtHz | ±0.9 % | 5.058 uV/rtHz | -0.1 % | met |
| carriers at rest | 10 s, 10 us, 100 us | 1000 Hz | 1.18 uV/rtHz | ±0.3 % | 1.146 uV/rtHz | +3.0 % | met |
| reference running | 10 s, 10 us, 100 us | 10 Hz | 17.86 uV/rtHz | ±3.0 % | 18.22 uV/rtHz | -2.0 % | met |
| reference running | 10 s, 10 us, 100 us | 100 Hz | 5.132 uV/rtHz | ±0.9 % | 5.12 uV/rtHz | +0.2 % | met |
| reference running | 10 s, 10 us, 100 us | 1000 Hz | 1.299 uV/rtHz | ±0.3 % | 1.259 uV/rtHz | +3.2 % | met |

## Linearity surface

The DC output was taken without noise over a grid of 11 in-phase amplitudes to 20 mV by 11 reference amplitudes to 0.4 V differential peak, each from a run of 80 carrier cycles. The best fit k·a·r + c has k = 99.3954 per volt and c = -6.912 mV. The worst deviation from it is 0.324 % of full-scale output, against the specification's limit of 2 % (met). The table gives every deviation in percent of full scale.

| Reference \ amplitude | -20 mV | -16 mV | -12 mV | -8 mV | -4 mV | +0 mV | +4 mV | +8 mV | +12 mV | +16 mV | +20 mV |
|---|---|---|---|---|---|---|---|---|---|---|---|
| -0.40 V | -0.324 | -0.076 | +0.050 | +0.084 | +0.057 | -0.000 | -0.058 | -0.085 | -0.051 | +0.075 | +0.323 |
| -0.32 V | -0.119 | +0.051 | +0.124 | +0.124 | +0.074 | +0.000 | -0.074 | -0.124 | -0.124 | -0.052 | +0.118 |
| -0.24 V | -0.008 | +0.104 | +0.142 | +0.126 | +0.072 | +0.000 | -0.072 | -0.125 | -0.142 | -0.104 | +0.007 |
| -0.16 V | +0.034 | +0.101 | +0.118 | +0.100 | +0.056 | +0.000 | -0.055 | -0.099 | -0.118 | -0.101 | -0.034 |
| -0.08 V | +0.029 | +0.060 | +0.066 | +0.055 | +0.031 | +0.001 | -0.030 | -0.054 | -0.066 | -0.060 | -0.029 |
| +0.00 V | -0.000 | +0.000 | +0.000 | +0.000 | +0.001 | +0.001 | +0.001 | +0.000 | +0.000 | +0.000 | -0.000 |
| +0.08 V | -0.029 | -0.060 | -0.066 | -0.054 | -0.030 | +0.001 | +0.031 | +0.055 | +0.066 | +0.060 | +0.029 |
| +0.16 V | -0.034 | -0.101 | -0.118 | -0.099 | -0.055 | +0.000 | +0.056 | +0.100 | +0.118 | +0.101 | +0.034 |
| +0.24 V | +0.007 | -0.104 | -0.142 | -0.125 | -0.072 | +0.000 | +0.072 | +0.126 | +0.142 | +0.104 | -0.008 |
| +0.32 V | +0.118 | -0.052 | -0.124 | -0.124 | -0.074 | +0.000 | +0.074 | +0.124 | +0.124 | +0.051 | -0.119 |
| +0.40 V | +0.323 | +0.075 | -0.051 | -0.085 | -0.058 | -0.000 | +0.057 | +0.084 | +0.050 | -0.076 | -0.324 |

## Full-scale spectrum

The output was recorded with 20 mV in phase and the model's own noise for 1000 carrier cycles after 10 ms of settling, and each amplitude is taken over those whole cycles. The 2f ripple is compared with G times the amplitude, taken through the model's lowpass pole at 1003.11 Hz, and meets its comparison within 5 %. The higher harmonics are given for information.

| Component | Amplitude | Expected | Deviation | Verdict |
|---|---|---|---|---|
| DC | 785.520 mV | | | |
| 20 kHz ripple | 39.5535 mV | 39.7029 mV | -0.38 % | met |
| 40 kHz | 0.07455 mV | | | |
| 60 kHz | 0.0001166 mV | | | |

## Magnitude and phase

A bridge signal of 20 mV at 30 degrees to REF was recorded on OUT and OUTQ for 10000 carrier cycles (1 s) with the model's own noise, a step of 1 us and 10 ms of settling. Each output's DC over those whole cycles, less its zero-input DC, is divided by its path's gain at the same step (39.6296 V/V on OUT, 39.6296 V/V on OUTQ), and the phase is atan2 of the two. The preamp pole lags both paths by 0.169 degrees, so the phase is expected that much behind the angle. The magnitude meets its comparison within 0.5 % and the phase within 0.1 degrees.

| Figure | Read back | Expected | Deviation | Verdict |
|---|---|---|---|---|
| magnitude | 20.0006 mV | 20 mV | +0.003 % | met |
| phase | 29.841 deg | 29.831 deg | +0.010 deg | met |

## Parameters

The model ran with these parameters, in SI units.

| Parameter | Value |
|---|---|
| preamp_gain | -19.9831 |
| preamp_pole_hz | 3.39782e+06 |
| preamp_offset | -4.11671e-13 |
| preamp_noise | 1.38373e-08 |
| vrefo | 1.64985 |
| mult_k | 0.782371 |
| mult_x_offset | 1.31686e-09 |
| mult_y_offset | -6.86506e-11 |
| mult_out_offset | -2.24806e-05 |
| mult_cubic_x | -0.0527012 |
| mult_cubic_y | -0.0402208 |
| mult_xx | 5.90706e-06 |
| mult_yy | 5.60644e-06 |
| mult_xxy | -1.87071e-08 |
| mult_xyy | 1.54785e-09 |
| multq_k | 0.782371 |
| multq_x_offset | 1.31677e-09 |
| multq_y_offset | -6.86172e-11 |
| multq_out_offset | -2.24806e-05 |
| multq_cubic_x | -0.0527012 |
| multq_cubic_y | -0.0402208 |
| multq_xx | 5.90706e-06 |
| multq_yy | 5.60644e-06 |
| multq_xxy | -1.87066e-08 |
| multq_xyy | 1.54763e-09 |
| lowpass_gain | -12.8169 |
| lowpass_pole_hz | 1003.11 |
| lowpass_offset | 0.000561399 |
| lowpass_noise | 7.79193e-08 |
| lowpass_flicker | 5.68559e-06 |
| lowpass_flicker_exponent | 1.15 |
| lowpassq_gain | -12.8169 |
| lowpassq_pole_hz | 1003.11 |
| lowpassq_offset | 0.000561399 |
| lowpassq_noise | 7.79193e-08 |
| lowpassq_flicker | 5.68559e-06 |
| lowpassq_flicker_exponent | 1.15 |
