# PHARB recorded runs

Every figure here comes from the schematic. No layout is drawn yet, so nothing is extracted, and the model is not built yet. Each section names the command that made its figures.

## 1 Sign-off run

`bash .ci/run` on a fresh clone with the locked limits beside it, which runs `signoff run signoff/pharb.toml -j 8`, ended SIGNOFF OPEN in 1 minute 49 seconds on 8 cores. The lock, rebuilt-view and planted-fault checks passed. Every row of the specification that has a bench was met, and the rows of the model and the logic stand in signoff/pending. The run's figures at each corner are listed below.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| calibrated_tt (%) | at most 5 | 0.87 | | |
| trim_error (%) | at most 5 | 0.87 | 0.61 | 0.82 |
| cal_cycles | at most 100 | 82.8 | 82.8 | 82.8 |
| untrimmed_error (%) | reported | 0.89 | 39.1 | 60.5 |
| mim_capacitance (pF) | reported | 10.00 | 11.21 | 8.85 |
| supply_current (uA) | at most 120 | 67.3 | | |
| settling (%) | at most 1 | 0.00005 | 0.0000 | 0.00006 |
| output_mismatch, sigma of 30 samples (%) | at most 1 | 0.80 | | |
| compliance (%) | at most 2 | | 0.072 | |
| dac_dnl_high (LSB) | at most 0.7 | 0.016 | 0.016 | 0.017 |
| dac_dnl_low (LSB) | at least -0.7 | -0.015 | -0.014 | -0.016 |
| dac_monotonic (LSB) | at least 0 | 0.985 | 0.986 | 0.984 |
| dac_dnl_high_mismatch, worst of 30 (LSB) | at most 0.7 | 0.38 | | |
| dac_dnl_low_mismatch, worst of 30 (LSB) | at least -0.7 | -0.48 | | |
| dac_monotonic_mismatch, worst of 30 (LSB) | at least 0 | 0.52 | | |
| dac_step (%) | at most 1.5 | 0.72 | 0.43 | 1.15 |
| dac_span, worse of -40 and 85 C (LSB) | at least 0 | 51 | 92 | 17.5 |
| startup (uA) | at least 1 | 2.58 | 1.87 | 3.48 |
| bias_loop (dB) | at most -3 | -9.3 | -8.8 | -9.6 |
| output_noise, stretch (pA/rtHz) | at most 10 | 8.7 | 6.5 | 11.2 (missed) |
| trim_error_beside_msb, worst of four (%) | at most 2 | 1.23 | | |
| comparator_offset (mV) | from -4 to 4 | 0.0003 | 0.0002 | 0.0004 |
| comparator_decision (ns) | at most 25 | 0.71 | 1.05 | 0.59 |
| stack_headroom (mV) | at least 50 | | 73 | |
| model_agreement, logic rows | | not built | | |

## 2 Start-up

`signoff sim signoff/pharb.toml startup --corner CORNER` prints t_ready, the time from the end of a 10 us supply ramp until every later 0.5 us average of an output current stays within 0.1% of its final value. It is 1.0 us at tt, 2.0 us at ss_cold and 1.0 us at ff_hot, so CAL_EN must follow VDD valid by at least 2 us.

`make powerup` calibrates right after a 10 us ramp, with CAL_EN 3 us after VDD valid. At ss_cold it ends on code 162 with a 0.61% error, and at ff_hot on code 18 with 0.82%, the same as the runs from an operating point.

## 3 Headroom at the slow cold corner

`signoff sim signoff/pharb.toml headroom --corner ss_cold` gives VDS - VDSAT in mV of every stack, with the output pins at VDD - 0.6 V. Groups of the same kind are merged in the table below.

| Devices | Code 0 | Code 128 | Code 255 |
|---|---|---|---|
| DAC base and half-LSB elements | 421 | 365 | 333 |
| DAC bits 0 to 7, worst | 348 | 363 | 330 |
| DAC diode | 501 | 501 | 501 |
| Master mirror | 100 | 120 | 135 |
| Output and replica mirrors | 97 | 115 | 128 |
| Cascode bias copy | 977 | 907 | 865 |
| Master cascode | 942 | 921 | 898 |
| Output cascodes | 311 | 190 | 109 |
| Replica cascode | 414 | 173 | 73 |
| VCP sink | 280 | 161 | 84 |

The same bench at ff_hot takes the output cascodes out of saturation at code 255 (-73 mV) and leaves them 46 mV at code 128. Those codes carry 44 to 63 uA at ff_hot, where the trimmed code is 18.

## 4 Search transitions at tt

Each calibration at tt was repeated with VREF moved by bisection (`signoff sim signoff/pharb.toml cal --corner tt --at vref=V`) to find where the search changes its code. The static trial currents come from the dac bench at tt with the half-LSB element off.

| Transition | VREF | C·V/T over the static trial current |
|---|---|---|
| code 63 to 64 | 0.76700 to 0.76750 V | +0.37% against the 70 to 71 transition |
| code 70 to 71 | 0.80438 to 0.80441 V | reference |
| code 127 to 128 | 1.12550 to 1.12569 V | -0.29% against the 70 to 71 transition |

The 70 to 71 transition puts C·V/T 0.68% below the static trial current of code 71, which is the systematic offset discussed in the design review. The trims either side of the 63 to 64 and 127 to 128 transitions end between -0.04% and +1.21%.

`make rounding` sets VREF = 0.8067 V, so that C·V/T lies 0.9 LSB above the delivered current of code 70. The search ends on code 71 with a 0.75% error.
