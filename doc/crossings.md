# saruwb at the crossings

The specification's binding rows are held, with its limits, where its ranges cross. Every RF row runs at each process (tt, ss, ff) with each resistor and MIM corner (typical, high, low), at both supply ends (1.71 and 1.89 V) and both temperature ends (-40 and 85 C), and at the coils' value and port capacitance off by 5% and 20% at tt and at the ss_hot resistor corner. The start-up and the detector's load are held at the 36 crossings of process, resistors, supply and temperature, and the detector's slope at six of them. signoff/crossings.toml holds these rows, so CI judges them too.

This page was written on 2026-12-25 by `make crossings`, which runs `signoff run signoff/crossings.toml` and then `python -m saruwb.crossings` on its results in build/signoff/crossings. The netlist simulated was the saruwb_core cell extracted by Magic, with its parasitic capacitances, from the drawn layout build/gds/saruwb_core.gds that layout/saruwb_core.py writes, placed in each bench between the bench's coils, pads and loads (the sign-off's values file calls it configured). The noise figure was read at 68 crossings.

## Least margins

The margin is the distance inside the specification's limit at the worst crossing. The design aims for 0.3 dB of noise figure margin and 0.5 dB of S11 margin at every crossing.

| Row | Limit | Least margin | Where | Aim | Figures |
|---|---|---|---|---|---|
| s21 | at least 9 dB | 2.21 | ff_high_rc temp=85 vdd=1.71 |  | 68 |
| nf | at most 5.5 dB | 0.0902 | ff_high_rc temp=85 vdd=1.71 | **0.3, not met** | 68 |
| s11 | at most -7 dB | 0.633 | ss_low_rc temp=-40 vdd=1.89 | 0.5, met | 68 |
| s22 | at most -10 dB | 1.03 | ff_low_rc temp=-40 vdd=1.89 |  | 68 |
| rollett_k | at least 1 | 0.613 | ss_low_rc temp=-40 vdd=1.89 |  | 68 |
| delta | at most 1 | 0.119 | ff_low_rc temp=-40 vdd=1.89 |  | 68 |
| bias_settle | at most 2 us | 2.47 | ss_high_rc temp=-40 vdd=1.71 |  | 36 |
| det_monotonic | at least 0.05 mV/dB | 4.34 | ff_hot_low_supply |  | 6 |
| det_s21_shift | at most 0.5 dB | 0.454 | ss_high_rc temp=85 vdd=1.71 |  | 36 |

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
| tt_typical_rc temp=-40 vdd=1.71 | 15.19 | 3.221 | -8.388 | -12.15 | 7.973 | 0.8375 | -0.651 |  | 0.03264 |
| tt_typical_rc temp=-40 vdd=1.89 | 15.78 | 3.113 | -8.185 | -12.12 | 7.467 | 0.8396 | -0.8743 |  | 0.03 |
| tt_typical_rc temp=85 vdd=1.71 | 14.18 | 4.519 | -9.646 | -12.29 | 11.7 | 0.8279 | -0.8095 |  | 0.04124 |
| tt_typical_rc temp=85 vdd=1.89 | 14.6 | 4.414 | -8.704 | -12.33 | 9.254 | 0.8285 | -1.021 |  | 0.03997 |
| tt_high_rc temp=-40 vdd=1.71 | 14.2 | 3.496 | -8.695 | -12.39 | 13.02 | 0.8034 | -0.5951 |  | 0.03409 |
| tt_high_rc temp=-40 vdd=1.89 | 14.83 | 3.374 | -8.531 | -12.39 | 11.66 | 0.8064 | -0.8759 |  | 0.03117 |
| tt_high_rc temp=85 vdd=1.71 | 13.39 | 4.844 | -9.486 | -12.34 | 16.41 | 0.7933 | -0.8699 |  | 0.04302 |
| tt_high_rc temp=85 vdd=1.89 | 13.84 | 4.731 | -8.893 | -12.41 | 14.55 | 0.7947 | -1.062 |  | 0.04142 |
| tt_low_rc temp=-40 vdd=1.71 | 16.27 | 2.951 | -8.138 | -11.78 | 3.609 | 0.8685 | -0.6897 |  | 0.03129 |
| tt_low_rc temp=-40 vdd=1.89 | 16.82 | 2.856 | -7.871 | -11.73 | 3.602 | 0.8697 | -0.8686 |  | 0.02895 |
| tt_low_rc temp=85 vdd=1.71 | 14.91 | 4.204 | -10.41 | -12.15 | 7.89 | 0.8601 | -0.7159 |  | 0.03923 |
| tt_low_rc temp=85 vdd=1.89 | 15.4 | 4.102 | -8.71 | -12.16 | 5.702 | 0.8597 | -0.9491 |  | 0.03854 |
| ss_typical_rc temp=-40 vdd=1.71 | 14.64 | 3.338 | -8.227 | -12.16 | 5.104 | 0.8294 | -0.5274 |  | 0.0377 |
| ss_typical_rc temp=-40 vdd=1.89 | 15.21 | 3.232 | -7.934 | -12.21 | 4.651 | 0.8308 | -0.8954 |  | 0.03531 |
| ss_typical_rc temp=85 vdd=1.71 | 14.05 | 4.584 | -10.08 | -12.18 | 10.37 | 0.8243 | -0.7156 |  | 0.04429 |
| ss_typical_rc temp=85 vdd=1.89 | 14.55 | 4.478 | -8.61 | -12.19 | 6.722 | 0.8242 | -0.9844 |  | 0.04368 |
| ss_high_rc temp=-40 vdd=1.71 | 13.8 | 3.609 | -8.515 | -12.27 | 10.14 | 0.7948 | -0.4704 |  | 0.03931 |
| ss_high_rc temp=-40 vdd=1.89 | 14.39 | 3.493 | -8.29 | -12.35 | 8.413 | 0.7969 | -0.9034 |  | 0.03665 |
| ss_high_rc temp=85 vdd=1.71 | 13.49 | 4.891 | -9.716 | -12.18 | 14.13 | 0.7895 | -0.7675 |  | 0.04628 |
| ss_high_rc temp=85 vdd=1.89 | 13.92 | 4.784 | -8.732 | -12.23 | 10.3 | 0.7903 | -1.04 |  | 0.04518 |
| ss_low_rc temp=-40 vdd=1.71 | 15.55 | 3.074 | -8.054 | -11.93 | 1.734 | 0.8612 | -0.5819 |  | 0.03611 |
| ss_low_rc temp=-40 vdd=1.89 | 16.1 | 2.977 | -7.633 | -11.96 | 1.613 | 0.8618 | -0.882 |  | 0.03399 |
| ss_low_rc temp=85 vdd=1.71 | 14.26 | 4.306 | -10.85 | -12.1 | 6.404 | 0.8576 | -0.6081 |  | 0.04187 |
| ss_low_rc temp=85 vdd=1.89 | 15.17 | 4.181 | -8.801 | -12.08 | 3.81 | 0.8559 | -0.8785 |  | 0.04209 |
| ff_typical_rc temp=-40 vdd=1.71 | 14.99 | 3.284 | -9.044 | -11.73 | 14.94 | 0.8501 | -0.6718 |  | 0.02657 |
| ff_typical_rc temp=-40 vdd=1.89 | 15.75 | 3.122 | -8.745 | -11.56 | 14.23 | 0.8529 | -0.7515 |  | 0.02392 |
| ff_typical_rc temp=85 vdd=1.71 | 12.07 | 5.061 | -9.795 | -12.37 | 25.55 | 0.8308 | -0.8002 |  | 0.03837 |
| ff_typical_rc temp=85 vdd=1.89 | 12.66 | 4.88 | -9.67 | -12.41 | 24.11 | 0.8325 | -0.905 |  | 0.03655 |
| ff_high_rc temp=-40 vdd=1.71 | 14 | 3.539 | -9.163 | -12.15 | 19.92 | 0.8176 | -0.6494 |  | 0.02767 |
| ff_high_rc temp=-40 vdd=1.89 | 14.82 | 3.356 | -8.892 | -12 | 18.78 | 0.8215 | -0.752 |  | 0.02471 |
| ff_high_rc temp=85 vdd=1.71 | 11.21 | 5.41 | -9.182 | -12.46 | 31.47 | 0.7962 | -0.8334 |  | 0.04004 |
| ff_high_rc temp=85 vdd=1.89 | 11.83 | 5.208 | -9.513 | -12.53 | 30.12 | 0.7987 | -0.9188 |  | 0.03798 |
| ff_low_rc temp=-40 vdd=1.71 | 16.08 | 3.033 | -8.977 | -11.2 | 10.78 | 0.8791 | -0.6772 |  | 0.02565 |
| ff_low_rc temp=-40 vdd=1.89 | 16.77 | 2.891 | -8.657 | -11.03 | 10.03 | 0.8809 | -0.747 |  | 0.02331 |
| ff_low_rc temp=85 vdd=1.71 | 12.98 | 4.709 | -10.26 | -12.18 | 20.17 | 0.8626 | -0.7462 |  | 0.03669 |
| ff_low_rc temp=85 vdd=1.89 | 13.53 | 4.55 | -9.691 | -12.19 | 18.71 | 0.8633 | -0.8851 |  | 0.03518 |
| ss_cold_typical_rc |  |  |  |  |  |  |  | 7.875 |  |
| ff_hot_low_supply |  |  |  |  |  |  |  | 4.393 |  |
| ss_low_rc_cold |  |  |  |  |  |  |  | 9.07 |  |
| ss_low_rc_hot |  |  |  |  |  |  |  | 5.219 |  |
| ff_high_rc_cold |  |  |  |  |  |  |  | 9.53 |  |
| ff_high_rc_hot |  |  |  |  |  |  |  | 4.48 |  |
| tt_coil_low_cap_low temp=-40 vdd=1.71 | 14.89 | 3.086 | -8.464 | -12.11 | 5.701 | 0.8375 |  |  |  |
| tt_coil_low_cap_low temp=-40 vdd=1.89 | 15.47 | 2.978 | -8.254 | -12.08 | 4.928 | 0.8396 |  |  |  |
| tt_coil_low_cap_low temp=85 vdd=1.71 | 13.95 | 4.359 | -10.07 | -12.22 | 9.72 | 0.8279 |  |  |  |
| tt_coil_low_cap_low temp=85 vdd=1.89 | 14.31 | 4.251 | -8.897 | -12.27 | 7.478 | 0.8285 |  |  |  |
| tt_coil_low_cap_high temp=-40 vdd=1.71 | 14.68 | 3.172 | -7.926 | -12.12 | 11.26 | 0.8376 |  |  |  |
| tt_coil_low_cap_high temp=-40 vdd=1.89 | 15.28 | 3.062 | -7.759 | -12.09 | 10.48 | 0.8397 |  |  |  |
| tt_coil_low_cap_high temp=85 vdd=1.71 | 13.59 | 4.465 | -9.121 | -12.25 | 15.69 | 0.828 |  |  |  |
| tt_coil_low_cap_high temp=85 vdd=1.89 | 14.08 | 4.356 | -8.254 | -12.3 | 13.29 | 0.8286 |  |  |  |
| tt_coil_high_cap_low temp=-40 vdd=1.71 | 15.63 | 3.283 | -8.833 | -12.18 | 5.451 | 0.8374 |  |  |  |
| tt_coil_high_cap_low temp=-40 vdd=1.89 | 16.2 | 3.176 | -8.589 | -12.14 | 5.541 | 0.8395 |  |  |  |
| tt_coil_high_cap_low temp=85 vdd=1.71 | 14.72 | 4.588 | -10.12 | -12.32 | 9.382 | 0.8277 |  |  |  |
| tt_coil_high_cap_low temp=85 vdd=1.89 | 15.07 | 4.488 | -9.124 | -12.36 | 6.748 | 0.8284 |  |  |  |
| tt_coil_high_cap_high temp=-40 vdd=1.71 | 15.4 | 3.354 | -8.431 | -12.21 | 11 | 0.8375 |  |  |  |
| tt_coil_high_cap_high temp=-40 vdd=1.89 | 16 | 3.247 | -8.23 | -12.17 | 9.86 | 0.8396 |  |  |  |
| tt_coil_high_cap_high temp=85 vdd=1.71 | 14.32 | 4.677 | -9.433 | -12.39 | 14.11 | 0.8279 |  |  |  |
| tt_coil_high_cap_high temp=85 vdd=1.89 | 14.81 | 4.573 | -8.661 | -12.41 | 13.14 | 0.8286 |  |  |  |
| ss_hot_coil_low_cap_low temp=-40 vdd=1.71 | 13.48 | 3.473 | -8.444 | -12.21 | 6.298 | 0.7948 |  |  |  |
| ss_hot_coil_low_cap_low temp=-40 vdd=1.89 | 14.06 | 3.356 | -8.198 | -12.29 | 5.213 | 0.7969 |  |  |  |
| ss_hot_coil_low_cap_low temp=85 vdd=1.71 | 13.26 | 4.729 | -10.07 | -12.1 | 11.83 | 0.7894 |  |  |  |
| ss_hot_coil_low_cap_low temp=85 vdd=1.89 | 13.61 | 4.618 | -8.805 | -12.16 | 7.906 | 0.7902 |  |  |  |
| ss_hot_coil_low_cap_high temp=-40 vdd=1.71 | 13.3 | 3.557 | -8.02 | -12.24 | 14.85 | 0.7949 |  |  |  |
| ss_hot_coil_low_cap_high temp=-40 vdd=1.89 | 13.91 | 3.439 | -7.832 | -12.33 | 14.23 | 0.797 |  |  |  |
| ss_hot_coil_low_cap_high temp=85 vdd=1.71 | 12.91 | 4.833 | -9.208 | -12.15 | 18.62 | 0.7898 |  |  |  |
| ss_hot_coil_low_cap_high temp=85 vdd=1.89 | 13.41 | 4.72 | -8.276 | -12.2 | 15.96 | 0.7904 |  |  |  |
| ss_hot_coil_high_cap_low temp=-40 vdd=1.71 | 14.23 | 3.674 | -8.998 | -12.3 | 6.021 | 0.7947 |  |  |  |
| ss_hot_coil_high_cap_low temp=-40 vdd=1.89 | 14.8 | 3.561 | -8.733 | -12.38 | 5.444 | 0.7968 |  |  |  |
| ss_hot_coil_high_cap_low temp=85 vdd=1.71 | 14.03 | 4.965 | -10.17 | -12.22 | 11.55 | 0.7893 |  |  |  |
| ss_hot_coil_high_cap_low temp=85 vdd=1.89 | 14.37 | 4.864 | -9.161 | -12.26 | 7.104 | 0.7901 |  |  |  |
| ss_hot_coil_high_cap_high temp=-40 vdd=1.71 | 14.04 | 3.74 | -8.706 | -12.36 | 13.97 | 0.7949 |  |  |  |
| ss_hot_coil_high_cap_high temp=-40 vdd=1.89 | 14.64 | 3.626 | -8.491 | -12.44 | 12.58 | 0.7969 |  |  |  |
| ss_hot_coil_high_cap_high temp=85 vdd=1.71 | 13.64 | 5.049 | -9.613 | -12.3 | 17.35 | 0.7896 |  |  |  |
| ss_hot_coil_high_cap_high temp=85 vdd=1.89 | 14.14 | 4.943 | -8.821 | -12.33 | 15.32 | 0.7903 |  |  |  |

## Verdict

The sign-off's verdict on this configuration was PASS, and on its rows:

| Row | Status | Worst |
|---|---|---|
| s21 | pass | 11.2075 dB (at least 9) at ff_high_rc temp=85 vdd=1.71; 68 values from 11.207 to 16.82 |
| nf | pass | 5.40984 dB (at most 5.5) at ff_high_rc temp=85 vdd=1.71; 68 values from 2.8556 to 5.4098 |
| s11 | pass | -7.63272 dB (at most -7) at ss_low_rc temp=-40 vdd=1.89; 68 values from -10.845 to -7.6327 |
| s22 | pass | -11.0297 dB (at most -10) at ff_low_rc temp=-40 vdd=1.89; 68 values from -12.528 to -11.03 |
| rollett_k | pass | 1.613 (at least 1) at ss_low_rc temp=-40 vdd=1.89; 68 values from 1.613 to 31.473 |
| delta | pass | 0.880942 (at most 1) at ff_low_rc temp=-40 vdd=1.89; 68 values from 0.78925 to 0.88094 |
| bias_settle | pass | -0.470378 us (at most 2) at ss_high_rc temp=-40 vdd=1.71; 36 values from -1.0618 to -0.47038 |
| det_monotonic | pass | 4.39283 mV/dB (at least 0.05) at ff_hot_low_supply; 6 values from 4.3928 to 9.5302 |
| det_s21_shift | pass | 0.0462758 dB (at most 0.5) at ss_high_rc temp=85 vdd=1.71; 36 values from 0.02331 to 0.046276 |

Every row holds at every crossing where it is held.
