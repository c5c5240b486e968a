# saruwb at the crossings

The specification's binding rows are held, with its limits, where its ranges cross. Every RF row runs at each process (tt, ss, ff) with each resistor and MIM corner (typical, high, low), at both supply ends (1.71 and 1.89 V) and both temperature ends (-40 and 85 C), and at the coils' value and port capacitance off by 5% and 20% at tt and at the ss_hot resistor corner. The start-up and the detector's load are held at the 36 crossings of process, resistors, supply and temperature, and the detector's slope at six of them. signoff/crossings.toml holds these rows, so CI judges them too.

This page was written on 2026-12-24 by `make crossings`, which runs `signoff run signoff/crossings.toml` and then `python -m saruwb.crossings` on its results in build/signoff/crossings. The netlist simulated was the saruwb_core cell extracted by Magic, with its parasitic capacitances, from the drawn layout build/gds/saruwb_core.gds that layout/saruwb_core.py writes, placed in each bench between the bench's coils, pads and loads (the sign-off's values file calls it configured). The noise figure was read at 68 crossings.

## Least margins

The margin is the distance inside the specification's limit at the worst crossing. The design aims for 0.3 dB of noise figure margin and 0.5 dB of S11 margin at every crossing.

| Row | Limit | Least margin | Where | Aim | Figures |
|---|---|---|---|---|---|
| s21 | at least 9 dB | 1.37 | ff_high_rc temp=85 vdd=1.71 |  | 68 |
| nf | at most 5.5 dB | -0.189 | ff_high_rc temp=85 vdd=1.71 | **0.3, not met** | 68 |
| s11 | at most -7 dB | -1.1 | ss_low_rc temp=85 vdd=1.71 | **0.5, not met** | 68 |
| s22 | at most -10 dB | 1.13 | ff_low_rc temp=-40 vdd=1.89 |  | 68 |
| rollett_k | at least 1 | 0.148 | ss_low_rc temp=-40 vdd=1.89 |  | 68 |
| delta | at most 1 | 0.12 | ff_low_rc temp=-40 vdd=1.89 |  | 68 |
| bias_settle | at most 2 us | no figure | | | 0 |
| det_monotonic | at least 0.05 mV/dB | 3.41 | ff_high_rc_hot |  | 6 |
| det_s21_shift | at most 0.5 dB | 0.453 | ss_high_rc temp=85 vdd=1.71 |  | 36 |

## Corners

| Corner | Process | Resistors and MIM | Coil value | Coil port capacitance | Supply (V) | Temperature (C) | Rows held |
|---|---|---|---|---|---|---|---|
| tt_typical_rc | tt | typical | 1 x | 1 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift |
| tt_high_rc | tt | high | 1 x | 1 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift |
| tt_low_rc | tt | low | 1 x | 1 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift |
| ss_typical_rc | ss | typical | 1 x | 1 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift |
| ss_high_rc | ss | high | 1 x | 1 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift |
| ss_low_rc | ss | low | 1 x | 1 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift |
| ff_typical_rc | ff | typical | 1 x | 1 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift |
| ff_high_rc | ff | high | 1 x | 1 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift |
| ff_low_rc | ff | low | 1 x | 1 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift |
| ss_cold_typical_rc | ss | typical | 1 x | 1 x | 1.71 | -40 | det_monotonic |
| ff_hot_low_supply | ff | low | 1 x | 1 x | 1.71 | 85 | det_monotonic |
| ss_low_rc_cold | ss | low | 1 x | 1 x | 1.71 | -40 | det_monotonic |
| ss_low_rc_hot | ss | low | 1 x | 1 x | 1.71 | 85 | det_monotonic |
| ff_high_rc_cold | ff | high | 1 x | 1 x | 1.89 | -40 | det_monotonic |
| ff_high_rc_hot | ff | high | 1 x | 1 x | 1.89 | 85 | det_monotonic |
| tt_coil_low_cap_low | tt | typical | 0.95 x | 0.8 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta |
| tt_coil_low_cap_high | tt | typical | 0.95 x | 1.2 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta |
| tt_coil_high_cap_low | tt | typical | 1.05 x | 0.8 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta |
| tt_coil_high_cap_high | tt | typical | 1.05 x | 1.2 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta |
| ss_hot_coil_low_cap_low | ss | high | 0.95 x | 0.8 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta |
| ss_hot_coil_low_cap_high | ss | high | 0.95 x | 1.2 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta |
| ss_hot_coil_high_cap_low | ss | high | 1.05 x | 0.8 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta |
| ss_hot_coil_high_cap_high | ss | high | 1.05 x | 1.2 x | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta |

A coil's series loss follows its scaled value, so its Q at 4 GHz stays 8.

## Results

An empty cell is a row that is not held at that crossing.

| Crossing | S21 (dB) | NF (dB) | S11 (dB) | S22 (dB) | K | abs(delta) | Settle (us) | Det. slope (mV/dB) | S21 shift (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt_typical_rc temp=-40 vdd=1.71 | 14.62 | 3.336 | -8.381 | -12.33 | 8.564 | 0.8343 | **no figure** |  | 0.03318 |
| tt_typical_rc temp=-40 vdd=1.89 | 15.33 | 3.202 | -8.193 | -12.29 | 7.402 | 0.8371 | **no figure** |  | 0.03043 |
| tt_typical_rc temp=85 vdd=1.71 | 14.45 | 4.443 | -10.05 | -12.42 | 11.94 | 0.8292 | **no figure** |  | 0.04146 |
| tt_typical_rc temp=85 vdd=1.89 | 14.82 | 4.354 | -8.797 | -12.44 | 9.184 | 0.8296 | **no figure** |  | 0.04041 |
| tt_high_rc temp=-40 vdd=1.71 | 12.87 | 3.782 | -8.663 | -12.52 | 13.59 | 0.7949 | **no figure** |  | 0.0351 |
| tt_high_rc temp=-40 vdd=1.89 | 15.6 | 3.219 | -8.527 | -12.39 | 11.64 | 0.8111 | **no figure** |  | 0.03106 |
| tt_high_rc temp=85 vdd=1.71 | 12.83 | 5.005 | -9.171 | -12.39 | 15.61 | 0.7899 | **no figure** |  | 0.04378 |
| tt_high_rc temp=85 vdd=1.89 | 13.26 | 4.9 | -8.77 | -12.48 | 14.17 | 0.7911 | **no figure** |  | 0.04206 |
| tt_low_rc temp=-40 vdd=1.71 | 16.53 | 2.902 | -8.154 | -11.8 | 3.547 | 0.8696 | **no figure** |  | 0.03159 |
| tt_low_rc temp=-40 vdd=1.89 | 16.97 | 2.828 | -7.868 | -11.77 | 3.458 | 0.8703 | **no figure** |  | 0.02932 |
| tt_low_rc temp=85 vdd=1.71 | 14.63 | 3.969 | -7.311 | -12.29 | 5.277 | 0.8666 | **no figure** |  | 0.0373 |
| tt_low_rc temp=85 vdd=1.89 | 16.29 | 3.82 | -10.24 | -12.22 | 6.877 | 0.8647 | **no figure** |  | 0.03839 |
| ss_typical_rc temp=-40 vdd=1.71 | 14.38 | 3.397 | -8.214 | -12.28 | 5.497 | 0.8279 | **no figure** |  | 0.03811 |
| ss_typical_rc temp=-40 vdd=1.89 | 14.87 | 3.307 | -7.946 | -12.34 | 4.483 | 0.8289 | **no figure** |  | 0.03571 |
| ss_typical_rc temp=85 vdd=1.71 | 14.3 | 4.436 | -10.49 | -12.4 | 10.79 | 0.8272 | **no figure** |  | 0.04377 |
| ss_typical_rc temp=85 vdd=1.89 | 15.03 | 4.337 | -9.004 | -12.34 | 7.417 | 0.8265 | **no figure** |  | 0.044 |
| ss_high_rc temp=-40 vdd=1.71 | 12.8 | 3.84 | -8.497 | -12.31 | 10.17 | 0.7889 | **no figure** |  | 0.04005 |
| ss_high_rc temp=-40 vdd=1.89 | 15.15 | 3.329 | -8.275 | -12.46 | 8.677 | 0.8013 | **no figure** |  | 0.03659 |
| ss_high_rc temp=85 vdd=1.71 | 13.26 | 4.961 | -9.481 | -12.26 | 13.66 | 0.7882 | **no figure** |  | 0.04688 |
| ss_high_rc temp=85 vdd=1.89 | 13.65 | 4.866 | -8.645 | -12.32 | 10.68 | 0.7887 | **no figure** |  | 0.04569 |
| ss_low_rc temp=-40 vdd=1.71 | 16.06 | 2.969 | -8.176 | -11.96 | 2.348 | 0.8635 | **no figure** |  | 0.03633 |
| ss_low_rc temp=-40 vdd=1.89 | 16.5 | 2.896 | -7.637 | -12 | 1.148 | 0.8635 | **no figure** |  | 0.03436 |
| ss_low_rc temp=85 vdd=1.71 | 13.16 | 4.097 | **-5.902 miss** | -12.1 | 2.435 | 0.8679 | **no figure** |  | 0.03884 |
| ss_low_rc temp=85 vdd=1.89 | 15.19 | 3.86 | -8.795 | -12.3 | 3.639 | 0.8629 | **no figure** |  | 0.04028 |
| ff_typical_rc temp=-40 vdd=1.71 | 14.21 | 3.452 | -8.808 | -12.07 | 15.29 | 0.8451 | **no figure** |  | 0.0272 |
| ff_typical_rc temp=-40 vdd=1.89 | 15.25 | 3.229 | -8.591 | -11.82 | 14.31 | 0.8497 | **no figure** |  | 0.02435 |
| ff_typical_rc temp=85 vdd=1.71 | 12.05 | 5.069 | -9.789 | -12.49 | 25.53 | 0.8306 | **no figure** |  | 0.03884 |
| ff_typical_rc temp=85 vdd=1.89 | 12.6 | 4.902 | -9.634 | -12.53 | 24.17 | 0.832 | **no figure** |  | 0.03705 |
| ff_high_rc temp=-40 vdd=1.71 | 12.47 | 3.879 | -8.731 | -12.57 | 20.39 | 0.8066 | **no figure** |  | 0.02886 |
| ff_high_rc temp=-40 vdd=1.89 | 15.45 | 3.22 | -9.079 | -11.86 | 18.73 | 0.8259 | **no figure** |  | 0.02465 |
| ff_high_rc temp=85 vdd=1.71 | 10.37 | **5.689 miss** | -8.92 | -12.5 | 32.75 | 0.7902 | **no figure** |  | 0.04094 |
| ff_high_rc temp=85 vdd=1.89 | 10.98 | 5.491 | -9.205 | -12.6 | 30.09 | 0.7926 | **no figure** |  | 0.0388 |
| ff_low_rc temp=-40 vdd=1.71 | 16.08 | 3.034 | -8.976 | -11.26 | 10.78 | 0.879 | **no figure** |  | 0.026 |
| ff_low_rc temp=-40 vdd=1.89 | 16.68 | 2.911 | -8.623 | -11.13 | 9.978 | 0.8804 | **no figure** |  | 0.02367 |
| ff_low_rc temp=85 vdd=1.71 | 13.72 | 4.45 | -9.5 | -12.18 | 21.48 | 0.8671 | **no figure** |  | 0.03663 |
| ff_low_rc temp=85 vdd=1.89 | 14.23 | 4.31 | -10.4 | -12.16 | 19.63 | 0.8672 | **no figure** |  | 0.03573 |
| ss_cold_typical_rc |  |  |  |  |  |  |  | 7.332 |  |
| ff_hot_low_supply |  |  |  |  |  |  |  | 5.43 |  |
| ss_low_rc_cold |  |  |  |  |  |  |  | 10.78 |  |
| ss_low_rc_hot |  |  |  |  |  |  |  | 5.928 |  |
| ff_high_rc_cold |  |  |  |  |  |  |  | 12.13 |  |
| ff_high_rc_hot |  |  |  |  |  |  |  | 3.459 |  |
| tt_coil_low_cap_low temp=-40 vdd=1.71 | 14.32 | 3.201 | -8.4 | -12.28 | 5.598 | 0.8343 |  |  |  |
| tt_coil_low_cap_low temp=-40 vdd=1.89 | 15.02 | 3.067 | -8.22 | -12.25 | 5.04 | 0.8371 |  |  |  |
| tt_coil_low_cap_low temp=85 vdd=1.71 | 14.26 | 4.283 | -10.62 | -12.34 | 10.34 | 0.8292 |  |  |  |
| tt_coil_low_cap_low temp=85 vdd=1.89 | 14.54 | 4.191 | -9.044 | -12.38 | 7.349 | 0.8296 |  |  |  |
| tt_coil_low_cap_high temp=-40 vdd=1.71 | 14.1 | 3.289 | -7.886 | -12.3 | 11.89 | 0.8343 |  |  |  |
| tt_coil_low_cap_high temp=-40 vdd=1.89 | 14.83 | 3.152 | -7.741 | -12.27 | 11.13 | 0.8372 |  |  |  |
| tt_coil_low_cap_high temp=85 vdd=1.71 | 13.84 | 4.39 | -9.537 | -12.38 | 15.3 | 0.8294 |  |  |  |
| tt_coil_low_cap_high temp=85 vdd=1.89 | 14.29 | 4.295 | -8.36 | -12.41 | 13.55 | 0.8297 |  |  |  |
| tt_coil_high_cap_low temp=-40 vdd=1.71 | 15.07 | 3.396 | -8.866 | -12.35 | 5.882 | 0.8342 |  |  |  |
| tt_coil_high_cap_low temp=-40 vdd=1.89 | 15.76 | 3.264 | -8.629 | -12.32 | 5.349 | 0.837 |  |  |  |
| tt_coil_high_cap_low temp=85 vdd=1.71 | 15.03 | 4.512 | -10.48 | -12.46 | 10.06 | 0.8291 |  |  |  |
| tt_coil_high_cap_low temp=85 vdd=1.89 | 15.29 | 4.428 | -9.199 | -12.47 | 7.055 | 0.8295 |  |  |  |
| tt_coil_high_cap_high temp=-40 vdd=1.71 | 14.84 | 3.468 | -8.465 | -12.39 | 11.2 | 0.8343 |  |  |  |
| tt_coil_high_cap_high temp=-40 vdd=1.89 | 15.55 | 3.336 | -8.27 | -12.35 | 10.18 | 0.8371 |  |  |  |
| tt_coil_high_cap_high temp=85 vdd=1.71 | 14.56 | 4.604 | -9.726 | -12.53 | 14.63 | 0.8293 |  |  |  |
| tt_coil_high_cap_high temp=85 vdd=1.89 | 15.02 | 4.513 | -8.716 | -12.52 | 12.52 | 0.8296 |  |  |  |
| ss_hot_coil_low_cap_low temp=-40 vdd=1.71 | 12.48 | 3.705 | -8.337 | -12.24 | 6.293 | 0.7888 |  |  |  |
| ss_hot_coil_low_cap_low temp=-40 vdd=1.89 | 14.83 | 3.192 | -8.252 | -12.4 | 5.093 | 0.8012 |  |  |  |
| ss_hot_coil_low_cap_low temp=85 vdd=1.71 | 13.01 | 4.799 | -9.734 | -12.18 | 11.08 | 0.7882 |  |  |  |
| ss_hot_coil_low_cap_low temp=85 vdd=1.89 | 13.34 | 4.7 | -8.662 | -12.24 | 7.598 | 0.7887 |  |  |  |
| ss_hot_coil_low_cap_high temp=-40 vdd=1.71 | 12.29 | 3.793 | -7.948 | -12.28 | 17.18 | 0.7889 |  |  |  |
| ss_hot_coil_low_cap_high temp=-40 vdd=1.89 | 14.67 | 3.272 | -7.863 | -12.43 | 12.67 | 0.8013 |  |  |  |
| ss_hot_coil_low_cap_high temp=85 vdd=1.71 | 12.7 | 4.903 | -8.956 | -12.23 | 19.17 | 0.7884 |  |  |  |
| ss_hot_coil_low_cap_high temp=85 vdd=1.89 | 13.15 | 4.803 | -8.172 | -12.29 | 15.89 | 0.7888 |  |  |  |
| ss_hot_coil_high_cap_low temp=-40 vdd=1.71 | 13.23 | 3.901 | -9.048 | -12.34 | 6.67 | 0.7888 |  |  |  |
| ss_hot_coil_high_cap_low temp=-40 vdd=1.89 | 15.56 | 3.398 | -8.663 | -12.48 | 5.44 | 0.8011 |  |  |  |
| ss_hot_coil_high_cap_low temp=85 vdd=1.71 | 13.78 | 5.035 | -9.967 | -12.29 | 10.66 | 0.788 |  |  |  |
| ss_hot_coil_high_cap_low temp=85 vdd=1.89 | 14.1 | 4.945 | -9.097 | -12.35 | 6.828 | 0.7886 |  |  |  |
| ss_hot_coil_high_cap_high temp=-40 vdd=1.71 | 13.04 | 3.966 | -8.758 | -12.4 | 15.19 | 0.7889 |  |  |  |
| ss_hot_coil_high_cap_high temp=-40 vdd=1.89 | 15.39 | 3.463 | -8.422 | -12.54 | 11.8 | 0.8013 |  |  |  |
| ss_hot_coil_high_cap_high temp=85 vdd=1.71 | 13.43 | 5.117 | -9.449 | -12.38 | 17.25 | 0.7883 |  |  |  |
| ss_hot_coil_high_cap_high temp=85 vdd=1.89 | 13.89 | 5.024 | -8.773 | -12.42 | 15.12 | 0.7887 |  |  |  |

## Verdict

The sign-off's verdict on this configuration was FAIL, and on its rows:

| Row | Status | Worst |
|---|---|---|
| s21 | pass | 10.3741 dB (at least 9) at ff_high_rc temp=85 vdd=1.71; 68 values from 10.374 to 16.971 |
| nf | fail | 5.68901 dB (at most 5.5) at ff_high_rc temp=85 vdd=1.71; 68 values from 2.8281 to 5.689, 1 outside |
| s11 | fail | -5.90247 dB (at most -7) at ss_low_rc temp=85 vdd=1.71; 68 values from -10.623 to -5.9025, 1 outside |
| s22 | pass | -11.1333 dB (at most -10) at ff_low_rc temp=-40 vdd=1.89; 68 values from -12.597 to -11.133 |
| rollett_k | pass | 1.14793 (at least 1) at ss_low_rc temp=-40 vdd=1.89; 68 values from 1.1479 to 32.746 |
| delta | pass | 0.880353 (at most 1) at ff_low_rc temp=-40 vdd=1.89; 68 values from 0.78799 to 0.88035 |
| bias_settle | fail | 6 of 36 runs gave no value: at tt_typical_rc temp=-40 vdd=1.89, no line 'settle_us = number' was printed (only: idd_ma, kick_v); see build/signoff/crossings/spec/startup/tt_typical_rc_temp_-40_vdd_1.89/run.log |
| det_monotonic | pass | 3.45897 mV/dB (at least 0.05) at ff_high_rc_hot; 6 values from 3.459 to 12.129 |
| det_s21_shift | pass | 0.046883 dB (at most 0.5) at ss_high_rc temp=85 vdd=1.71; 36 values from 0.023671 to 0.046883 |

Every miss must be listed in signoff/pending with its figure:

- bias_settle at tt_typical_rc temp=-40 vdd=1.71: no figure
- bias_settle at tt_typical_rc temp=-40 vdd=1.89: no figure
- bias_settle at tt_typical_rc temp=85 vdd=1.71: no figure
- bias_settle at tt_typical_rc temp=85 vdd=1.89: no figure
- bias_settle at tt_high_rc temp=-40 vdd=1.71: no figure
- bias_settle at tt_high_rc temp=-40 vdd=1.89: no figure
- bias_settle at tt_high_rc temp=85 vdd=1.71: no figure
- bias_settle at tt_high_rc temp=85 vdd=1.89: no figure
- bias_settle at tt_low_rc temp=-40 vdd=1.71: no figure
- bias_settle at tt_low_rc temp=-40 vdd=1.89: no figure
- bias_settle at tt_low_rc temp=85 vdd=1.71: no figure
- bias_settle at tt_low_rc temp=85 vdd=1.89: no figure
- bias_settle at ss_typical_rc temp=-40 vdd=1.71: no figure
- bias_settle at ss_typical_rc temp=-40 vdd=1.89: no figure
- bias_settle at ss_typical_rc temp=85 vdd=1.71: no figure
- bias_settle at ss_typical_rc temp=85 vdd=1.89: no figure
- bias_settle at ss_high_rc temp=-40 vdd=1.71: no figure
- bias_settle at ss_high_rc temp=-40 vdd=1.89: no figure
- bias_settle at ss_high_rc temp=85 vdd=1.71: no figure
- bias_settle at ss_high_rc temp=85 vdd=1.89: no figure
- bias_settle at ss_low_rc temp=-40 vdd=1.71: no figure
- bias_settle at ss_low_rc temp=-40 vdd=1.89: no figure
- s11 at ss_low_rc temp=85 vdd=1.71: -5.902
- bias_settle at ss_low_rc temp=85 vdd=1.71: no figure
- bias_settle at ss_low_rc temp=85 vdd=1.89: no figure
- bias_settle at ff_typical_rc temp=-40 vdd=1.71: no figure
- bias_settle at ff_typical_rc temp=-40 vdd=1.89: no figure
- bias_settle at ff_typical_rc temp=85 vdd=1.71: no figure
- bias_settle at ff_typical_rc temp=85 vdd=1.89: no figure
- bias_settle at ff_high_rc temp=-40 vdd=1.71: no figure
- bias_settle at ff_high_rc temp=-40 vdd=1.89: no figure
- nf at ff_high_rc temp=85 vdd=1.71: 5.689
- bias_settle at ff_high_rc temp=85 vdd=1.71: no figure
- bias_settle at ff_high_rc temp=85 vdd=1.89: no figure
- bias_settle at ff_low_rc temp=-40 vdd=1.71: no figure
- bias_settle at ff_low_rc temp=-40 vdd=1.89: no figure
- bias_settle at ff_low_rc temp=85 vdd=1.71: no figure
- bias_settle at ff_low_rc temp=85 vdd=1.89: no figure
