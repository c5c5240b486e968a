# saruwb at the crossings

The specification's binding rows are held, with its limits, where its ranges cross. Every RF row runs at each process (tt, ss, ff) with each resistor and MIM corner (typical, high, low), at both supply ends (1.71 and 1.89 V) and both temperature ends (-40 and 85 C), and at the coils' value and port capacitance off by 5% and 20% at tt and at the ss_hot resistor corner. The start-up and the detector's load are held at the 36 crossings of process, resistors, supply and temperature, and the detector's slope at six of them. signoff/crossings.toml holds these rows, so CI judges them too.

This page was written on 2026-12-24 by `make crossings`, which runs `signoff run signoff/crossings.toml` and then `python -m saruwb.crossings` on its results in build/signoff/crossings. The netlist simulated was the saruwb_core cell extracted by Magic, with its parasitic capacitances, from the drawn layout build/gds/saruwb_core.gds that layout/saruwb_core.py writes, placed in each bench between the bench's coils, pads and loads (the sign-off's values file calls it configured). The noise figure was read at 68 crossings.

## Least margins

The margin is the distance inside the specification's limit at the worst crossing. The design aims for 0.3 dB of noise figure margin and 0.5 dB of S11 margin at every crossing.

| Row | Limit | Least margin | Where | Aim | Figures |
|---|---|---|---|---|---|
| s21 | at least 9 dB | 2.21 | ff_high_rc temp=85 vdd=1.71 |  | 68 |
| nf | at most 5.5 dB | 0.0902 | ff_high_rc temp=85 vdd=1.71 | **0.3, not met** | 68 |
| s11 | at most -7 dB | 0.633 | ss_low_rc temp=-40 vdd=1.89 | 0.5, met | 68 |
| s22 | at most -10 dB | 1.09 | ff_low_rc temp=-40 vdd=1.89 |  | 68 |
| rollett_k | at least 1 | 0.613 | ss_low_rc temp=-40 vdd=1.89 |  | 68 |
| delta | at most 1 | 0.119 | ff_low_rc temp=-40 vdd=1.89 |  | 68 |
| bias_settle | at most 2 us | 2.46 | ss_high_rc temp=-40 vdd=1.71 |  | 36 |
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
| tt_typical_rc temp=-40 vdd=1.71 | 15.19 | 3.221 | -8.388 | -12.25 | 7.974 | 0.8374 | -0.6436 |  | 0.0329 |
| tt_typical_rc temp=-40 vdd=1.89 | 15.78 | 3.113 | -8.185 | -12.22 | 7.468 | 0.8395 | -0.8708 |  | 0.03028 |
| tt_typical_rc temp=85 vdd=1.71 | 14.18 | 4.519 | -9.646 | -12.4 | 11.7 | 0.8278 | -0.8093 |  | 0.04171 |
| tt_typical_rc temp=85 vdd=1.89 | 14.61 | 4.414 | -8.704 | -12.44 | 9.255 | 0.8285 | -1.017 |  | 0.04046 |
| tt_high_rc temp=-40 vdd=1.71 | 14.21 | 3.496 | -8.695 | -12.5 | 13.02 | 0.8033 | -0.5873 |  | 0.03427 |
| tt_high_rc temp=-40 vdd=1.89 | 14.84 | 3.374 | -8.531 | -12.5 | 11.67 | 0.8063 | -0.8754 |  | 0.03138 |
| tt_high_rc temp=85 vdd=1.71 | 13.4 | 4.844 | -9.486 | -12.46 | 16.41 | 0.7932 | -0.8687 |  | 0.0434 |
| tt_high_rc temp=85 vdd=1.89 | 13.85 | 4.731 | -8.893 | -12.53 | 14.55 | 0.7946 | -1.061 |  | 0.04182 |
| tt_low_rc temp=-40 vdd=1.71 | 16.28 | 2.951 | -8.138 | -11.86 | 3.609 | 0.8684 | -0.6773 |  | 0.03164 |
| tt_low_rc temp=-40 vdd=1.89 | 16.82 | 2.856 | -7.871 | -11.81 | 3.603 | 0.8696 | -0.8714 |  | 0.02932 |
| tt_low_rc temp=85 vdd=1.71 | 14.92 | 4.204 | -10.41 | -12.25 | 7.891 | 0.8601 | -0.7102 |  | 0.0398 |
| tt_low_rc temp=85 vdd=1.89 | 15.4 | 4.102 | -8.71 | -12.26 | 5.702 | 0.8596 | -0.957 |  | 0.03913 |
| ss_typical_rc temp=-40 vdd=1.71 | 14.65 | 3.338 | -8.227 | -12.27 | 5.105 | 0.8293 | -0.5222 |  | 0.03798 |
| ss_typical_rc temp=-40 vdd=1.89 | 15.22 | 3.232 | -7.934 | -12.32 | 4.652 | 0.8307 | -0.897 |  | 0.0356 |
| ss_typical_rc temp=85 vdd=1.71 | 14.06 | 4.584 | -10.08 | -12.3 | 10.37 | 0.8243 | -0.7226 |  | 0.04477 |
| ss_typical_rc temp=85 vdd=1.89 | 14.56 | 4.478 | -8.61 | -12.31 | 6.723 | 0.8241 | -0.9743 |  | 0.04418 |
| ss_high_rc temp=-40 vdd=1.71 | 13.8 | 3.609 | -8.515 | -12.39 | 10.14 | 0.7947 | -0.4606 |  | 0.0395 |
| ss_high_rc temp=-40 vdd=1.89 | 14.4 | 3.493 | -8.29 | -12.47 | 8.414 | 0.7968 | -0.9045 |  | 0.03687 |
| ss_high_rc temp=85 vdd=1.71 | 13.49 | 4.891 | -9.716 | -12.3 | 14.13 | 0.7894 | -0.7642 |  | 0.04667 |
| ss_high_rc temp=85 vdd=1.89 | 13.92 | 4.784 | -8.732 | -12.35 | 10.31 | 0.7902 | -1.045 |  | 0.04559 |
| ss_low_rc temp=-40 vdd=1.71 | 15.55 | 3.074 | -8.054 | -12.03 | 1.735 | 0.8611 | -0.5696 |  | 0.03649 |
| ss_low_rc temp=-40 vdd=1.89 | 16.11 | 2.977 | -7.633 | -12.06 | 1.613 | 0.8617 | -0.884 |  | 0.03438 |
| ss_low_rc temp=85 vdd=1.71 | 14.27 | 4.306 | -10.85 | -12.21 | 6.405 | 0.8575 | -0.6176 |  | 0.04245 |
| ss_low_rc temp=85 vdd=1.89 | 15.17 | 4.181 | -8.801 | -12.19 | 3.811 | 0.8558 | -0.8764 |  | 0.04269 |
| ff_typical_rc temp=-40 vdd=1.71 | 15 | 3.284 | -9.044 | -11.81 | 14.95 | 0.85 | -0.6698 |  | 0.02682 |
| ff_typical_rc temp=-40 vdd=1.89 | 15.76 | 3.122 | -8.745 | -11.63 | 14.23 | 0.8528 | -0.7481 |  | 0.02418 |
| ff_typical_rc temp=85 vdd=1.71 | 12.07 | 5.061 | -9.795 | -12.49 | 25.55 | 0.8308 | -0.801 |  | 0.03882 |
| ff_typical_rc temp=85 vdd=1.89 | 12.66 | 4.88 | -9.67 | -12.52 | 24.12 | 0.8324 | -0.9064 |  | 0.03702 |
| ff_high_rc temp=-40 vdd=1.71 | 14.01 | 3.539 | -9.163 | -12.25 | 19.92 | 0.8175 | -0.6446 |  | 0.02785 |
| ff_high_rc temp=-40 vdd=1.89 | 14.82 | 3.356 | -8.892 | -12.08 | 18.78 | 0.8215 | -0.7516 |  | 0.02491 |
| ff_high_rc temp=85 vdd=1.71 | 11.21 | 5.41 | -9.182 | -12.58 | 31.48 | 0.7961 | -0.8341 |  | 0.04041 |
| ff_high_rc temp=85 vdd=1.89 | 11.84 | 5.208 | -9.513 | -12.65 | 30.12 | 0.7986 | -0.9184 |  | 0.03836 |
| ff_low_rc temp=-40 vdd=1.71 | 16.09 | 3.033 | -8.977 | -11.26 | 10.78 | 0.879 | -0.6761 |  | 0.02599 |
| ff_low_rc temp=-40 vdd=1.89 | 16.78 | 2.891 | -8.657 | -11.09 | 10.03 | 0.8808 | -0.7503 |  | 0.02366 |
| ff_low_rc temp=85 vdd=1.71 | 12.99 | 4.709 | -10.26 | -12.28 | 20.17 | 0.8625 | -0.7403 |  | 0.03724 |
| ff_low_rc temp=85 vdd=1.89 | 13.54 | 4.55 | -9.691 | -12.29 | 18.72 | 0.8632 | -0.8831 |  | 0.03575 |
| ss_cold_typical_rc |  |  |  |  |  |  |  | 8.027 |  |
| ff_hot_low_supply |  |  |  |  |  |  |  | 4.479 |  |
| ss_low_rc_cold |  |  |  |  |  |  |  | 9.204 |  |
| ss_low_rc_hot |  |  |  |  |  |  |  | 5.307 |  |
| ff_high_rc_cold |  |  |  |  |  |  |  | 9.784 |  |
| ff_high_rc_hot |  |  |  |  |  |  |  | 4.608 |  |
| tt_coil_low_cap_low temp=-40 vdd=1.71 | 14.9 | 3.086 | -8.464 | -12.21 | 5.702 | 0.8374 |  |  |  |
| tt_coil_low_cap_low temp=-40 vdd=1.89 | 15.48 | 2.978 | -8.254 | -12.17 | 4.929 | 0.8395 |  |  |  |
| tt_coil_low_cap_low temp=85 vdd=1.71 | 13.96 | 4.359 | -10.07 | -12.33 | 9.721 | 0.8278 |  |  |  |
| tt_coil_low_cap_low temp=85 vdd=1.89 | 14.32 | 4.251 | -8.897 | -12.38 | 7.48 | 0.8284 |  |  |  |
| tt_coil_low_cap_high temp=-40 vdd=1.71 | 14.68 | 3.172 | -7.926 | -12.22 | 11.26 | 0.8375 |  |  |  |
| tt_coil_low_cap_high temp=-40 vdd=1.89 | 15.29 | 3.062 | -7.759 | -12.19 | 10.48 | 0.8396 |  |  |  |
| tt_coil_low_cap_high temp=85 vdd=1.71 | 13.6 | 4.465 | -9.121 | -12.36 | 15.69 | 0.828 |  |  |  |
| tt_coil_low_cap_high temp=85 vdd=1.89 | 14.09 | 4.356 | -8.254 | -12.41 | 13.3 | 0.8286 |  |  |  |
| tt_coil_high_cap_low temp=-40 vdd=1.71 | 15.64 | 3.283 | -8.833 | -12.28 | 5.452 | 0.8373 |  |  |  |
| tt_coil_high_cap_low temp=-40 vdd=1.89 | 16.21 | 3.176 | -8.589 | -12.24 | 5.542 | 0.8394 |  |  |  |
| tt_coil_high_cap_low temp=85 vdd=1.71 | 14.73 | 4.588 | -10.12 | -12.44 | 9.384 | 0.8277 |  |  |  |
| tt_coil_high_cap_low temp=85 vdd=1.89 | 15.08 | 4.488 | -9.124 | -12.47 | 6.749 | 0.8284 |  |  |  |
| tt_coil_high_cap_high temp=-40 vdd=1.71 | 15.4 | 3.354 | -8.431 | -12.31 | 11 | 0.8374 |  |  |  |
| tt_coil_high_cap_high temp=-40 vdd=1.89 | 16 | 3.247 | -8.23 | -12.27 | 9.861 | 0.8395 |  |  |  |
| tt_coil_high_cap_high temp=85 vdd=1.71 | 14.32 | 4.677 | -9.433 | -12.5 | 14.11 | 0.8278 |  |  |  |
| tt_coil_high_cap_high temp=85 vdd=1.89 | 14.82 | 4.573 | -8.661 | -12.53 | 13.14 | 0.8285 |  |  |  |
| ss_hot_coil_low_cap_low temp=-40 vdd=1.71 | 13.49 | 3.473 | -8.444 | -12.32 | 6.299 | 0.7947 |  |  |  |
| ss_hot_coil_low_cap_low temp=-40 vdd=1.89 | 14.07 | 3.356 | -8.198 | -12.4 | 5.214 | 0.7968 |  |  |  |
| ss_hot_coil_low_cap_low temp=85 vdd=1.71 | 13.26 | 4.729 | -10.07 | -12.22 | 11.83 | 0.7894 |  |  |  |
| ss_hot_coil_low_cap_low temp=85 vdd=1.89 | 13.62 | 4.618 | -8.805 | -12.28 | 7.907 | 0.7902 |  |  |  |
| ss_hot_coil_low_cap_high temp=-40 vdd=1.71 | 13.3 | 3.557 | -8.02 | -12.36 | 14.85 | 0.7948 |  |  |  |
| ss_hot_coil_low_cap_high temp=-40 vdd=1.89 | 13.91 | 3.439 | -7.832 | -12.44 | 14.24 | 0.7969 |  |  |  |
| ss_hot_coil_low_cap_high temp=85 vdd=1.71 | 12.92 | 4.833 | -9.208 | -12.26 | 18.62 | 0.7897 |  |  |  |
| ss_hot_coil_low_cap_high temp=85 vdd=1.89 | 13.42 | 4.72 | -8.276 | -12.32 | 15.96 | 0.7903 |  |  |  |
| ss_hot_coil_high_cap_low temp=-40 vdd=1.71 | 14.24 | 3.674 | -8.998 | -12.41 | 6.021 | 0.7946 |  |  |  |
| ss_hot_coil_high_cap_low temp=-40 vdd=1.89 | 14.81 | 3.561 | -8.733 | -12.49 | 5.445 | 0.7967 |  |  |  |
| ss_hot_coil_high_cap_low temp=85 vdd=1.71 | 14.03 | 4.965 | -10.17 | -12.34 | 11.55 | 0.7892 |  |  |  |
| ss_hot_coil_high_cap_low temp=85 vdd=1.89 | 14.38 | 4.864 | -9.161 | -12.38 | 7.105 | 0.7901 |  |  |  |
| ss_hot_coil_high_cap_high temp=-40 vdd=1.71 | 14.04 | 3.74 | -8.706 | -12.47 | 13.97 | 0.7948 |  |  |  |
| ss_hot_coil_high_cap_high temp=-40 vdd=1.89 | 14.65 | 3.626 | -8.491 | -12.55 | 12.58 | 0.7968 |  |  |  |
| ss_hot_coil_high_cap_high temp=85 vdd=1.71 | 13.64 | 5.049 | -9.613 | -12.43 | 17.35 | 0.7895 |  |  |  |
| ss_hot_coil_high_cap_high temp=85 vdd=1.89 | 14.15 | 4.944 | -8.821 | -12.45 | 15.32 | 0.7902 |  |  |  |

## Verdict

The sign-off's verdict on this configuration was PASS, and on its rows:

| Row | Status | Worst |
|---|---|---|
| s21 | pass | 11.2136 dB (at least 9) at ff_high_rc temp=85 vdd=1.71; 68 values from 11.214 to 16.825 |
| nf | pass | 5.40985 dB (at most 5.5) at ff_high_rc temp=85 vdd=1.71; 68 values from 2.8556 to 5.4098 |
| s11 | pass | -7.63272 dB (at most -7) at ss_low_rc temp=-40 vdd=1.89; 68 values from -10.846 to -7.6327 |
| s22 | pass | -11.0923 dB (at most -10) at ff_low_rc temp=-40 vdd=1.89; 68 values from -12.649 to -11.092 |
| rollett_k | pass | 1.6132 (at least 1) at ss_low_rc temp=-40 vdd=1.89; 68 values from 1.6132 to 31.477 |
| delta | pass | 0.880842 (at most 1) at ff_low_rc temp=-40 vdd=1.89; 68 values from 0.78918 to 0.88084 |
| bias_settle | pass | -0.460571 us (at most 2) at ss_high_rc temp=-40 vdd=1.71; 36 values from -1.0609 to -0.46057 |
| det_monotonic | pass | 4.47937 mV/dB (at least 0.05) at ff_hot_low_supply; 6 values from 4.4794 to 9.7836 |
| det_s21_shift | pass | 0.0466651 dB (at most 0.5) at ss_high_rc temp=85 vdd=1.71; 36 values from 0.023656 to 0.046665 |

Every row holds at every crossing where it is held.
