# saruwb at the crossings

The specification's binding rows are held, with its limits, where its ranges cross. Every RF row runs at each process (tt, ss, ff) with each resistor and MIM corner (typical, high, low), at both supply ends (1.71 and 1.89 V) and both temperature ends (-40 and 85 C), and at the coils' value and port capacitance off by 5% and 20% at tt and at the ss_hot resistor corner. The start-up and the detector's load are held at the 36 crossings of process, resistors, supply and temperature, and the detector's slope at six of them. signoff/crossings.toml holds these rows, so CI judges them too.

This page was written on 2026-12-24 by `make crossings`, which runs `signoff run signoff/crossings.toml` and then `python -m saruwb.crossings` on its results in build/signoff/crossings. The netlist simulated was the saruwb_core cell extracted by Magic, with its parasitic capacitances, from the drawn layout build/gds/saruwb_core.gds that layout/saruwb_core.py writes, placed in each bench between the bench's coils, pads and loads (the sign-off's values file calls it configured). The noise figure was read at 68 crossings.

## Least margins

The margin is the distance inside the specification's limit at the worst crossing. The design aims for 0.3 dB of noise figure margin and 0.5 dB of S11 margin at every crossing.

| Row | Limit | Least margin | Where | Aim | Figures |
|---|---|---|---|---|---|
| s21 | at least 9 dB | 2.22 | ff_high_rc temp=85 vdd=1.71 |  | 68 |
| nf | at most 5.5 dB | 0.0923 | ff_high_rc temp=85 vdd=1.71 | **0.3, not met** | 68 |
| s11 | at most -7 dB | 0.633 | ss_low_rc temp=-40 vdd=1.89 | 0.5, met | 68 |
| s22 | at most -10 dB | 1.09 | ff_low_rc temp=-40 vdd=1.89 |  | 68 |
| rollett_k | at least 1 | 0.613 | ss_low_rc temp=-40 vdd=1.89 |  | 68 |
| delta | at most 1 | 0.119 | ff_low_rc temp=-40 vdd=1.89 |  | 68 |
| bias_settle | at most 2 us | 2.47 | ss_high_rc temp=-40 vdd=1.71 |  | 36 |
| det_monotonic | at least 0.05 mV/dB | 4.43 | ff_hot_low_supply |  | 6 |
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
| tt_typical_rc temp=-40 vdd=1.71 | 15.18 | 3.222 | -8.388 | -12.25 | 7.984 | 0.8374 | -0.6496 |  | 0.0329 |
| tt_typical_rc temp=-40 vdd=1.89 | 15.79 | 3.112 | -8.185 | -12.21 | 7.469 | 0.8395 | -0.864 |  | 0.03028 |
| tt_typical_rc temp=85 vdd=1.71 | 14.19 | 4.518 | -9.65 | -12.4 | 11.72 | 0.8278 | -0.8034 |  | 0.0417 |
| tt_typical_rc temp=85 vdd=1.89 | 14.62 | 4.411 | -8.708 | -12.44 | 9.247 | 0.8285 | -0.9967 |  | 0.04045 |
| tt_high_rc temp=-40 vdd=1.71 | 14.2 | 3.497 | -8.695 | -12.5 | 13.02 | 0.8033 | -0.5931 |  | 0.03428 |
| tt_high_rc temp=-40 vdd=1.89 | 14.85 | 3.373 | -8.531 | -12.5 | 11.66 | 0.8064 | -0.8673 |  | 0.03137 |
| tt_high_rc temp=85 vdd=1.71 | 13.4 | 4.843 | -9.489 | -12.46 | 16.39 | 0.7932 | -0.8629 |  | 0.0434 |
| tt_high_rc temp=85 vdd=1.89 | 13.86 | 4.727 | -8.896 | -12.53 | 14.56 | 0.7947 | -1.046 |  | 0.04181 |
| tt_low_rc temp=-40 vdd=1.71 | 16.27 | 2.952 | -8.138 | -11.86 | 3.613 | 0.8683 | -0.6861 |  | 0.03164 |
| tt_low_rc temp=-40 vdd=1.89 | 16.83 | 2.855 | -7.871 | -11.81 | 3.6 | 0.8696 | -0.8563 |  | 0.02932 |
| tt_low_rc temp=85 vdd=1.71 | 14.92 | 4.204 | -10.41 | -12.25 | 7.891 | 0.8601 | -0.7029 |  | 0.0398 |
| tt_low_rc temp=85 vdd=1.89 | 15.41 | 4.1 | -8.716 | -12.26 | 5.725 | 0.8597 | -0.9463 |  | 0.03912 |
| ss_typical_rc temp=-40 vdd=1.71 | 14.64 | 3.34 | -8.227 | -12.27 | 5.115 | 0.8293 | -0.5271 |  | 0.03798 |
| ss_typical_rc temp=-40 vdd=1.89 | 15.22 | 3.232 | -7.934 | -12.32 | 4.653 | 0.8307 | -0.8861 |  | 0.03559 |
| ss_typical_rc temp=85 vdd=1.71 | 14.06 | 4.583 | -10.08 | -12.3 | 10.38 | 0.8243 | -0.7156 |  | 0.04476 |
| ss_typical_rc temp=85 vdd=1.89 | 14.57 | 4.475 | -8.615 | -12.31 | 6.751 | 0.8242 | -0.9718 |  | 0.04418 |
| ss_high_rc temp=-40 vdd=1.71 | 13.79 | 3.611 | -8.514 | -12.39 | 10.16 | 0.7947 | -0.4685 |  | 0.0395 |
| ss_high_rc temp=-40 vdd=1.89 | 14.4 | 3.493 | -8.29 | -12.47 | 8.414 | 0.7968 | -0.8962 |  | 0.03686 |
| ss_high_rc temp=85 vdd=1.71 | 13.49 | 4.891 | -9.719 | -12.3 | 14.13 | 0.7895 | -0.7665 |  | 0.04666 |
| ss_high_rc temp=85 vdd=1.89 | 13.93 | 4.781 | -8.736 | -12.35 | 10.3 | 0.7903 | -1.025 |  | 0.04558 |
| ss_low_rc temp=-40 vdd=1.71 | 15.54 | 3.076 | -8.052 | -12.03 | 1.729 | 0.8611 | -0.5755 |  | 0.03649 |
| ss_low_rc temp=-40 vdd=1.89 | 16.11 | 2.977 | -7.633 | -12.06 | 1.613 | 0.8617 | -0.8697 |  | 0.03438 |
| ss_low_rc temp=85 vdd=1.71 | 14.27 | 4.306 | -10.85 | -12.21 | 6.404 | 0.8575 | -0.6034 |  | 0.04245 |
| ss_low_rc temp=85 vdd=1.89 | 15.18 | 4.179 | -8.808 | -12.19 | 3.829 | 0.8558 | -0.8766 |  | 0.04269 |
| ff_typical_rc temp=-40 vdd=1.71 | 14.99 | 3.285 | -9.042 | -11.81 | 14.95 | 0.85 | -0.6688 |  | 0.02682 |
| ff_typical_rc temp=-40 vdd=1.89 | 15.76 | 3.12 | -8.747 | -11.63 | 14.23 | 0.8529 | -0.7425 |  | 0.02418 |
| ff_typical_rc temp=85 vdd=1.71 | 12.08 | 5.059 | -9.796 | -12.49 | 25.55 | 0.8308 | -0.7906 |  | 0.03881 |
| ff_typical_rc temp=85 vdd=1.89 | 12.68 | 4.876 | -9.676 | -12.52 | 24.11 | 0.8325 | -0.893 |  | 0.03702 |
| ff_high_rc temp=-40 vdd=1.71 | 14 | 3.539 | -9.162 | -12.25 | 19.92 | 0.8175 | -0.6458 |  | 0.02785 |
| ff_high_rc temp=-40 vdd=1.89 | 14.83 | 3.354 | -8.894 | -12.08 | 18.79 | 0.8215 | -0.7454 |  | 0.02491 |
| ff_high_rc temp=85 vdd=1.71 | 11.22 | 5.408 | -9.184 | -12.58 | 31.47 | 0.7962 | -0.8222 |  | 0.0404 |
| ff_high_rc temp=85 vdd=1.89 | 11.85 | 5.203 | -9.519 | -12.65 | 30.13 | 0.7987 | -0.9059 |  | 0.03835 |
| ff_low_rc temp=-40 vdd=1.71 | 16.08 | 3.034 | -8.975 | -11.26 | 10.78 | 0.879 | -0.6757 |  | 0.02598 |
| ff_low_rc temp=-40 vdd=1.89 | 16.78 | 2.89 | -8.658 | -11.09 | 10.03 | 0.8809 | -0.7396 |  | 0.02365 |
| ff_low_rc temp=85 vdd=1.71 | 12.99 | 4.709 | -10.27 | -12.28 | 20.17 | 0.8625 | -0.7357 |  | 0.03724 |
| ff_low_rc temp=85 vdd=1.89 | 13.55 | 4.547 | -9.697 | -12.29 | 18.72 | 0.8633 | -0.8706 |  | 0.03575 |
| ss_cold_typical_rc |  |  |  |  |  |  |  | 7.998 |  |
| ff_hot_low_supply |  |  |  |  |  |  |  | 4.483 |  |
| ss_low_rc_cold |  |  |  |  |  |  |  | 9.177 |  |
| ss_low_rc_hot |  |  |  |  |  |  |  | 5.307 |  |
| ff_high_rc_cold |  |  |  |  |  |  |  | 9.813 |  |
| ff_high_rc_hot |  |  |  |  |  |  |  | 4.632 |  |
| tt_coil_low_cap_low temp=-40 vdd=1.71 | 14.89 | 3.088 | -8.463 | -12.21 | 5.699 | 0.8373 |  |  |  |
| tt_coil_low_cap_low temp=-40 vdd=1.89 | 15.48 | 2.978 | -8.254 | -12.17 | 4.928 | 0.8395 |  |  |  |
| tt_coil_low_cap_low temp=85 vdd=1.71 | 13.96 | 4.358 | -10.07 | -12.33 | 9.733 | 0.8278 |  |  |  |
| tt_coil_low_cap_low temp=85 vdd=1.89 | 14.33 | 4.248 | -8.904 | -12.38 | 7.507 | 0.8285 |  |  |  |
| tt_coil_low_cap_high temp=-40 vdd=1.71 | 14.67 | 3.173 | -7.925 | -12.22 | 11.26 | 0.8374 |  |  |  |
| tt_coil_low_cap_high temp=-40 vdd=1.89 | 15.29 | 3.061 | -7.76 | -12.19 | 10.48 | 0.8396 |  |  |  |
| tt_coil_low_cap_high temp=85 vdd=1.71 | 13.6 | 4.465 | -9.124 | -12.36 | 15.68 | 0.828 |  |  |  |
| tt_coil_low_cap_high temp=85 vdd=1.89 | 14.1 | 4.353 | -8.259 | -12.41 | 13.3 | 0.8286 |  |  |  |
| tt_coil_high_cap_low temp=-40 vdd=1.71 | 15.63 | 3.284 | -8.834 | -12.28 | 5.456 | 0.8373 |  |  |  |
| tt_coil_high_cap_low temp=-40 vdd=1.89 | 16.21 | 3.175 | -8.589 | -12.24 | 5.538 | 0.8395 |  |  |  |
| tt_coil_high_cap_low temp=85 vdd=1.71 | 14.73 | 4.587 | -10.12 | -12.44 | 9.386 | 0.8277 |  |  |  |
| tt_coil_high_cap_low temp=85 vdd=1.89 | 15.09 | 4.485 | -9.127 | -12.47 | 6.757 | 0.8284 |  |  |  |
| tt_coil_high_cap_high temp=-40 vdd=1.71 | 15.39 | 3.356 | -8.431 | -12.31 | 11 | 0.8374 |  |  |  |
| tt_coil_high_cap_high temp=-40 vdd=1.89 | 16.01 | 3.246 | -8.23 | -12.27 | 9.86 | 0.8395 |  |  |  |
| tt_coil_high_cap_high temp=85 vdd=1.71 | 14.33 | 4.677 | -9.435 | -12.5 | 14.1 | 0.8279 |  |  |  |
| tt_coil_high_cap_high temp=85 vdd=1.89 | 14.82 | 4.57 | -8.663 | -12.53 | 13.16 | 0.8285 |  |  |  |
| ss_hot_coil_low_cap_low temp=-40 vdd=1.71 | 13.48 | 3.474 | -8.443 | -12.32 | 6.294 | 0.7947 |  |  |  |
| ss_hot_coil_low_cap_low temp=-40 vdd=1.89 | 14.07 | 3.355 | -8.198 | -12.4 | 5.213 | 0.7968 |  |  |  |
| ss_hot_coil_low_cap_low temp=85 vdd=1.71 | 13.27 | 4.729 | -10.07 | -12.22 | 11.83 | 0.7894 |  |  |  |
| ss_hot_coil_low_cap_low temp=85 vdd=1.89 | 13.63 | 4.615 | -8.811 | -12.28 | 7.895 | 0.7902 |  |  |  |
| ss_hot_coil_low_cap_high temp=-40 vdd=1.71 | 13.3 | 3.559 | -8.019 | -12.36 | 14.87 | 0.7948 |  |  |  |
| ss_hot_coil_low_cap_high temp=-40 vdd=1.89 | 13.92 | 3.438 | -7.833 | -12.44 | 14.23 | 0.7969 |  |  |  |
| ss_hot_coil_low_cap_high temp=85 vdd=1.71 | 12.92 | 4.832 | -9.21 | -12.26 | 18.62 | 0.7897 |  |  |  |
| ss_hot_coil_low_cap_high temp=85 vdd=1.89 | 13.43 | 4.717 | -8.28 | -12.32 | 15.97 | 0.7904 |  |  |  |
| ss_hot_coil_high_cap_low temp=-40 vdd=1.71 | 14.23 | 3.676 | -8.998 | -12.41 | 6.029 | 0.7946 |  |  |  |
| ss_hot_coil_high_cap_low temp=-40 vdd=1.89 | 14.81 | 3.56 | -8.733 | -12.49 | 5.446 | 0.7967 |  |  |  |
| ss_hot_coil_high_cap_low temp=85 vdd=1.71 | 14.03 | 4.965 | -10.17 | -12.34 | 11.56 | 0.7892 |  |  |  |
| ss_hot_coil_high_cap_low temp=85 vdd=1.89 | 14.39 | 4.861 | -9.164 | -12.38 | 7.125 | 0.7901 |  |  |  |
| ss_hot_coil_high_cap_high temp=-40 vdd=1.71 | 14.03 | 3.742 | -8.707 | -12.47 | 13.98 | 0.7947 |  |  |  |
| ss_hot_coil_high_cap_high temp=-40 vdd=1.89 | 14.65 | 3.626 | -8.491 | -12.55 | 12.58 | 0.7968 |  |  |  |
| ss_hot_coil_high_cap_high temp=85 vdd=1.71 | 13.65 | 5.048 | -9.614 | -12.43 | 17.36 | 0.7895 |  |  |  |
| ss_hot_coil_high_cap_high temp=85 vdd=1.89 | 14.16 | 4.941 | -8.823 | -12.45 | 15.27 | 0.7903 |  |  |  |

## Verdict

The sign-off's verdict on this configuration was PASS, and on its rows:

| Row | Status | Worst |
|---|---|---|
| s21 | pass | 11.22 dB (at least 9) at ff_high_rc temp=85 vdd=1.71; 68 values from 11.22 to 16.827 |
| nf | pass | 5.40772 dB (at most 5.5) at ff_high_rc temp=85 vdd=1.71; 68 values from 2.8552 to 5.4077 |
| s11 | pass | -7.63271 dB (at most -7) at ss_low_rc temp=-40 vdd=1.89; 68 values from -10.849 to -7.6327 |
| s22 | pass | -11.0907 dB (at most -10) at ff_low_rc temp=-40 vdd=1.89; 68 values from -12.649 to -11.091 |
| rollett_k | pass | 1.61282 (at least 1) at ss_low_rc temp=-40 vdd=1.89; 68 values from 1.6128 to 31.471 |
| delta | pass | 0.88086 (at most 1) at ff_low_rc temp=-40 vdd=1.89; 68 values from 0.78919 to 0.88086 |
| bias_settle | pass | -0.468491 us (at most 2) at ss_high_rc temp=-40 vdd=1.71; 36 values from -1.0462 to -0.46849 |
| det_monotonic | pass | 4.48275 mV/dB (at least 0.05) at ff_hot_low_supply; 6 values from 4.4828 to 9.8125 |
| det_s21_shift | pass | 0.0466621 dB (at most 0.5) at ss_high_rc temp=85 vdd=1.71; 36 values from 0.023654 to 0.046662 |

Every row holds at every crossing where it is held.
