# saruwb at the crossings

The specification's binding rows are held, with its limits, where its ranges cross. Every RF row runs at each process (tt, ss, ff) with each resistor and MIM corner (typical, high, low), at both supply ends (1.71 and 1.89 V) and both temperature ends (-40 and 85 C), and at the coils' value and port capacitance off by 5% and 20% at tt and at the ss_hot resistor corner. The start-up and the detector's load are held at the 36 crossings of process, resistors, supply and temperature, and the detector's slope at six of them. The project's own rows on the gain outside the band (the greatest S21 from 0.1 to 2.5 GHz and from 5.8 to 20 GHz, each less the band's greatest) run at the RF rows' crossings, and again with every coil at a Q of 16 at the low resistor and MIM crossings. The project's own rows on the interstage's damping (the ringing after a kick at rfin and the series resistance of M2's gate loop) are held where K is least and where the gate loop is least damped, with the coils' Q at 8 and at 16, and the coils' self-resonance where their value and port capacitance are both high. signoff/crossings.toml holds these rows, so CI judges them too.

This page was written on 2026-12-25 by `make crossings`, which runs `signoff run signoff/crossings.toml` and then `python -m saruwb.crossings` on its results in build/signoff/crossings. The netlist simulated was the saruwb_core cell extracted by Magic, with its parasitic capacitances, from the drawn layout build/gds/saruwb_core.gds that layout/saruwb_core.py writes, placed in each bench between the bench's coils, pads and loads (the sign-off's values file calls it configured). The noise figure was read at 68 crossings.

## Least margins

The margin is the distance inside the specification's limit at the worst crossing. The design aims for 0.3 dB of noise figure margin and 0.5 dB of S11 margin at every crossing.

| Row | Limit | Least margin | Where | Aim | Figures |
|---|---|---|---|---|---|
| s21 | at least 9 dB | 4.9 | ff_high_rc temp=85 vdd=1.71 |  | 68 |
| nf | at most 5.5 dB | 0.321 | ff_high_rc temp=85 vdd=1.71 | 0.3, met | 68 |
| s11 | at most -7 dB | 0.634 | ss_low_rc temp=-40 vdd=1.89 | 0.5, met | 68 |
| s22 | at most -10 dB | 1.4 | ff_low_rc temp=-40 vdd=1.89 |  | 68 |
| rollett_k | at least 1 | 32.7 | ss_low_rc temp=85 vdd=1.71 |  | 68 |
| delta | at most 1 | 0.119 | ff_low_rc temp=-40 vdd=1.89 |  | 68 |
| bias_settle | at most 2 us | 2.48 | ss_high_rc temp=-40 vdd=1.71 |  | 36 |
| det_monotonic | at least 0.05 mV/dB | 9.13 | ff_high_rc_hot |  | 6 |
| det_s21_shift | at most 0.5 dB | 0.457 | ss_high_rc temp=85 vdd=1.71 |  | 36 |
| s21_below_band | at most 0 dB | 1.06 | ss_hot_coil_high_cap_high temp=85 vdd=1.71 |  | 68 |
| s21_above_band | at most 0 dB | 0.0903 | ss_low_rc temp=85 vdd=1.89 |  | 68 |
| s21_below_band_coil_q16 | at most 0 dB | 3.7 | tt_low_rc_coil_q16 temp=85 vdd=1.71 |  | 12 |
| s21_above_band_coil_q16 | at most 0 dB | -0.502 | ss_low_rc_coil_q16 temp=85 vdd=1.71 |  | 12 |
| rollett_k_coil_q16 | at least 1 | 19.1 | ss_low_rc_coil_q16 temp=85 vdd=1.71 |  | 12 |
| kick_ringing | at most 0.001 | 0.000997 | ff_low_rc temp=-40 vdd=1.89 |  | 4 |
| gate_loop_resistance | at least 5 ohm | 67.8 | ss_low_rc_coil_q16 temp=-40 vdd=1.89 |  | 12 |
| coil_srf | at least 7.5 GHz | 0.157 | tt_coil_high_cap_high |  | 1 |

## Corners

| Corner | Process | Resistors and MIM | Coil value | Coil port capacitance | Coil Q | Supply (V) | Temperature (C) | Rows held |
|---|---|---|---|---|---|---|---|---|
| tt_typical_rc | tt | typical | 1 x | 1 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift, s21_below_band, s21_above_band |
| tt_high_rc | tt | high | 1 x | 1 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift, s21_below_band, s21_above_band |
| tt_low_rc | tt | low | 1 x | 1 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift, s21_below_band, s21_above_band, gate_loop_resistance |
| ss_typical_rc | ss | typical | 1 x | 1 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift, s21_below_band, s21_above_band |
| ss_high_rc | ss | high | 1 x | 1 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift, s21_below_band, s21_above_band |
| ss_low_rc | ss | low | 1 x | 1 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift, s21_below_band, s21_above_band, kick_ringing, gate_loop_resistance |
| ff_typical_rc | ff | typical | 1 x | 1 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift, s21_below_band, s21_above_band |
| ff_high_rc | ff | high | 1 x | 1 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift, s21_below_band, s21_above_band |
| ff_low_rc | ff | low | 1 x | 1 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, bias_settle, det_s21_shift, s21_below_band, s21_above_band, kick_ringing, gate_loop_resistance |
| ss_cold_typical_rc | ss | typical | 1 x | 1 x | 8 | 1.71 | -40 | det_monotonic |
| ff_hot_low_supply | ff | low | 1 x | 1 x | 8 | 1.71 | 85 | det_monotonic |
| ss_low_rc_cold | ss | low | 1 x | 1 x | 8 | 1.71 | -40 | det_monotonic |
| ss_low_rc_hot | ss | low | 1 x | 1 x | 8 | 1.71 | 85 | det_monotonic |
| ff_high_rc_cold | ff | high | 1 x | 1 x | 8 | 1.89 | -40 | det_monotonic |
| ff_high_rc_hot | ff | high | 1 x | 1 x | 8 | 1.89 | 85 | det_monotonic |
| tt_coil_low_cap_low | tt | typical | 0.95 x | 0.8 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, s21_below_band, s21_above_band |
| tt_coil_low_cap_high | tt | typical | 0.95 x | 1.2 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, s21_below_band, s21_above_band |
| tt_coil_high_cap_low | tt | typical | 1.05 x | 0.8 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, s21_below_band, s21_above_band |
| tt_coil_high_cap_high | tt | typical | 1.05 x | 1.2 x | 8 | 1.71, 1.8, 1.89 | -40, 27, 85 | s21, nf, s11, s22, rollett_k, delta, s21_below_band, s21_above_band, coil_srf |
| ss_hot_coil_low_cap_low | ss | high | 0.95 x | 0.8 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, s21_below_band, s21_above_band |
| ss_hot_coil_low_cap_high | ss | high | 0.95 x | 1.2 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, s21_below_band, s21_above_band |
| ss_hot_coil_high_cap_low | ss | high | 1.05 x | 0.8 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, s21_below_band, s21_above_band |
| ss_hot_coil_high_cap_high | ss | high | 1.05 x | 1.2 x | 8 | 1.71, 1.89 | -40, 85 | s21, nf, s11, s22, rollett_k, delta, s21_below_band, s21_above_band |
| tt_low_rc_coil_q16 | tt | low | 1 x | 1 x | 16 | 1.71, 1.89 | -40, 85 | s21_below_band_coil_q16, s21_above_band_coil_q16, rollett_k_coil_q16, gate_loop_resistance |
| ss_low_rc_coil_q16 | ss | low | 1 x | 1 x | 16 | 1.71, 1.89 | -40, 85 | s21_below_band_coil_q16, s21_above_band_coil_q16, rollett_k_coil_q16, kick_ringing, gate_loop_resistance |
| ff_low_rc_coil_q16 | ff | low | 1 x | 1 x | 16 | 1.71, 1.89 | -40, 85 | s21_below_band_coil_q16, s21_above_band_coil_q16, rollett_k_coil_q16, kick_ringing, gate_loop_resistance |

A coil's series loss follows its scaled value, so its Q at 4 GHz stays that of the Coil Q column.

## Results

An empty cell is a row that is not held at that crossing.

| Crossing | S21 (dB) | NF (dB) | S11 (dB) | S22 (dB) | K | abs(delta) | Settle (us) | Det. slope (mV/dB) | S21 shift (dB) | S21 below band (dB) | S21 above band (dB) | S21 below band, coils at Q 16 (dB) | S21 above band, coils at Q 16 (dB) | K, coils at Q 16 | Kick late swing | Gate loop Re(Z) (ohm) | Coil SRF (GHz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_typical_rc temp=-40 vdd=1.71 | 18.31 | 3.229 | -8.323 | -12.63 | 94.02 | 0.8373 | -0.6549 |  | 0.02954 | -3.27 | -2.197 |  |  |  |  |  |  |
| tt_typical_rc temp=-40 vdd=1.89 | 18.83 | 3.126 | -8.097 | -12.59 | 98.44 | 0.8394 | -0.8763 |  | 0.02693 | -3.312 | -2.443 |  |  |  |  |  |  |
| tt_typical_rc temp=85 vdd=1.71 | 17.51 | 4.474 | -9.274 | -12.78 | 66.56 | 0.8279 | -0.8274 |  | 0.03837 | -2.854 | -1.582 |  |  |  |  |  |  |
| tt_typical_rc temp=85 vdd=1.89 | 17.75 | 4.37 | -8.562 | -12.81 | 84.46 | 0.8285 | -1.025 |  | 0.03713 | -3.168 | -2.168 |  |  |  |  |  |  |
| tt_high_rc temp=-40 vdd=1.71 | 17.24 | 3.37 | -8.516 | -12.83 | 96.77 | 0.8033 | -0.5978 |  | 0.03128 | -2.812 | -2.743 |  |  |  |  |  |  |
| tt_high_rc temp=-40 vdd=1.89 | 17.81 | 3.258 | -8.317 | -12.83 | 100.6 | 0.8063 | -0.8779 |  | 0.02837 | -2.843 | -2.975 |  |  |  |  |  |  |
| tt_high_rc temp=85 vdd=1.71 | 16.54 | 4.632 | -9.172 | -12.77 | 76.02 | 0.7933 | -0.8839 |  | 0.04044 | -2.508 | -2.405 |  |  |  |  |  |  |
| tt_high_rc temp=85 vdd=1.89 | 16.88 | 4.526 | -8.644 | -12.84 | 89.17 | 0.7946 | -1.058 |  | 0.03884 | -2.73 | -2.773 |  |  |  |  |  |  |
| tt_low_rc temp=-40 vdd=1.71 | 19.54 | 3.085 | -8.086 | -12.3 | 91.06 | 0.8682 | -0.6899 |  | 0.02778 | -3.815 | -1.57 |  |  |  |  |  |  |
| tt_low_rc temp=-40 vdd=1.89 | 20.02 | 2.991 | -7.821 | -12.24 | 97.48 | 0.8694 | -0.8733 |  | 0.02549 | -3.858 | -1.82 |  |  |  |  | 97.55 |  |
| tt_low_rc temp=85 vdd=1.71 | 18.66 | 4.322 | -8.654 | -12.72 | 52.89 | 0.86 | -0.7385 |  | 0.03597 | -3.253 | -0.7878 |  |  |  |  |  |  |
| tt_low_rc temp=85 vdd=1.89 | 18.74 | 4.214 | -8.515 | -12.71 | 78.02 | 0.8595 | -0.9731 |  | 0.03532 | -3.639 | -1.408 |  |  |  |  | 96.92 |  |
| ss_typical_rc temp=-40 vdd=1.71 | 17.98 | 3.326 | -8.18 | -12.7 | 88.07 | 0.8292 | -0.531 |  | 0.03419 | -3.234 | -1.027 |  |  |  |  |  |  |
| ss_typical_rc temp=-40 vdd=1.89 | 18.49 | 3.224 | -7.873 | -12.75 | 97.23 | 0.8306 | -0.8988 |  | 0.03187 | -3.319 | -1.294 |  |  |  |  |  |  |
| ss_typical_rc temp=85 vdd=1.71 | 17.8 | 4.525 | -9.122 | -12.76 | 47.28 | 0.8245 | -0.7369 |  | 0.04089 | -2.496 | -0.1525 |  |  |  |  |  |  |
| ss_typical_rc temp=85 vdd=1.89 | 17.95 | 4.416 | -8.425 | -12.73 | 70.5 | 0.8242 | -0.9879 |  | 0.04041 | -3.063 | -0.9821 |  |  |  |  |  |  |
| ss_high_rc temp=-40 vdd=1.71 | 17.03 | 3.46 | -8.338 | -12.76 | 93.35 | 0.7947 | -0.4765 |  | 0.03613 | -2.798 | -1.644 |  |  |  |  |  |  |
| ss_high_rc temp=-40 vdd=1.89 | 17.56 | 3.354 | -8.083 | -12.85 | 101.2 | 0.7967 | -0.9053 |  | 0.03349 | -2.866 | -1.87 |  |  |  |  |  |  |
| ss_high_rc temp=85 vdd=1.71 | 16.93 | 4.666 | -9.3 | -12.67 | 57.99 | 0.7897 | -0.7793 |  | 0.04327 | -2.234 | -1.128 |  |  |  |  |  |  |
| ss_high_rc temp=85 vdd=1.89 | 17.17 | 4.562 | -8.439 | -12.71 | 78.27 | 0.7903 | -1.045 |  | 0.04223 | -2.668 | -1.677 |  |  |  |  |  |  |
| ss_low_rc temp=-40 vdd=1.71 | 19.08 | 3.193 | -8.026 | -12.53 | 80.84 | 0.861 | -0.5835 |  | 0.03212 | -3.735 | -0.3441 |  |  |  |  |  |  |
| ss_low_rc temp=-40 vdd=1.89 | 19.55 | 3.095 | -7.634 | -12.56 | 93.95 | 0.8615 | -0.8831 |  | 0.03006 | -3.825 | -0.643 |  |  |  | 1.78e-06 | 87.81 |  |
| ss_low_rc temp=85 vdd=1.71 | 17.73 | 4.41 | -7.654 | -12.82 | 33.72 | 0.8576 | -0.6338 |  | 0.0378 | -4.625 | -1.408 |  |  |  |  |  |  |
| ss_low_rc temp=85 vdd=1.89 | 18.82 | 4.277 | -8.53 | -12.71 | 60.09 | 0.8558 | -0.9043 |  | 0.03834 | -3.479 | -0.09033 |  |  |  |  | 88.64 |  |
| ff_typical_rc temp=-40 vdd=1.71 | 17.61 | 3.331 | -7.827 | -12.1 | 95.81 | 0.85 | -0.6735 |  | 0.02416 | -3.495 | -3.604 |  |  |  |  |  |  |
| ff_typical_rc temp=-40 vdd=1.89 | 18.27 | 3.174 | -8.146 | -11.9 | 101.2 | 0.8528 | -0.7535 |  | 0.02156 | -3.509 | -3.879 |  |  |  |  |  |  |
| ff_typical_rc temp=85 vdd=1.71 | 14.75 | 5.008 | -7.844 | -12.74 | 101.2 | 0.8308 | -0.8088 |  | 0.03628 | -3.222 | -3.444 |  |  |  |  |  |  |
| ff_typical_rc temp=85 vdd=1.89 | 15.24 | 4.837 | -8.165 | -12.77 | 106.1 | 0.8325 | -0.9089 |  | 0.03448 | -3.298 | -3.762 |  |  |  |  |  |  |
| ff_high_rc temp=-40 vdd=1.71 | 16.65 | 3.451 | -7.665 | -12.5 | 97.13 | 0.8176 | -0.6547 |  | 0.02544 | -2.992 | -4.092 |  |  |  |  |  |  |
| ff_high_rc temp=-40 vdd=1.89 | 17.37 | 3.28 | -7.983 | -12.33 | 101.9 | 0.8215 | -0.7549 |  | 0.02252 | -3.011 | -4.371 |  |  |  |  |  |  |
| ff_high_rc temp=85 vdd=1.71 | 13.9 | 5.179 | -7.682 | -12.79 | 104.1 | 0.7962 | -0.836 |  | 0.03809 | -2.777 | -4.014 |  |  |  |  |  |  |
| ff_high_rc temp=85 vdd=1.89 | 14.44 | 4.994 | -7.96 | -12.86 | 107.4 | 0.7987 | -0.9222 |  | 0.03605 | -2.843 | -4.316 |  |  |  |  |  |  |
| ff_low_rc temp=-40 vdd=1.71 | 18.68 | 3.209 | -7.95 | -11.58 | 95.04 | 0.8789 | -0.6849 |  | 0.023 | -4.124 | -3.253 |  |  |  |  |  |  |
| ff_low_rc temp=-40 vdd=1.89 | 19.26 | 3.066 | -8.268 | -11.4 | 100.9 | 0.8808 | -0.75 |  | 0.02073 | -4.134 | -3.513 |  |  |  | 2.763e-06 | 116.9 |  |
| ff_low_rc temp=85 vdd=1.71 | 15.69 | 4.834 | -7.908 | -12.58 | 96.82 | 0.8625 | -0.7579 |  | 0.03442 | -3.771 | -2.951 |  |  |  |  |  |  |
| ff_low_rc temp=85 vdd=1.89 | 16.1 | 4.676 | -8.343 | -12.59 | 105.3 | 0.8632 | -0.8884 |  | 0.03293 | -3.87 | -3.299 |  |  |  |  | 119.4 |  |
| ss_cold_typical_rc |  |  |  |  |  |  |  | 17.74 |  |  |  |  |  |  |  |  |  |
| ff_hot_low_supply |  |  |  |  |  |  |  | 9.419 |  |  |  |  |  |  |  |  |  |
| ss_low_rc_cold |  |  |  |  |  |  |  | 20.67 |  |  |  |  |  |  |  |  |  |
| ss_low_rc_hot |  |  |  |  |  |  |  | 13.15 |  |  |  |  |  |  |  |  |  |
| ff_high_rc_cold |  |  |  |  |  |  |  | 20.16 |  |  |  |  |  |  |  |  |  |
| ff_high_rc_hot |  |  |  |  |  |  |  | 9.176 |  |  |  |  |  |  |  |  |  |
| tt_coil_low_cap_low temp=-40 vdd=1.71 | 17.84 | 3.039 | -8.016 | -12.5 | 89.25 | 0.8373 |  |  |  | -4.739 | -3.641 |  |  |  |  |  |  |
| tt_coil_low_cap_low temp=-40 vdd=1.89 | 18.36 | 2.939 | -7.808 | -12.46 | 93.71 | 0.8394 |  |  |  | -4.796 | -3.926 |  |  |  |  |  |  |
| tt_coil_low_cap_low temp=85 vdd=1.71 | 17.09 | 4.241 | -9.196 | -12.62 | 64.43 | 0.8279 |  |  |  | -4.187 | -2.899 |  |  |  |  |  |  |
| tt_coil_low_cap_low temp=85 vdd=1.89 | 17.3 | 4.141 | -8.325 | -12.66 | 80.24 | 0.8284 |  |  |  | -4.616 | -3.577 |  |  |  |  |  |  |
| tt_coil_low_cap_high temp=-40 vdd=1.71 | 17.92 | 3.161 | -7.875 | -12.58 | 96.09 | 0.8374 |  |  |  | -3.289 | -0.9891 |  |  |  |  |  |  |
| tt_coil_low_cap_high temp=-40 vdd=1.89 | 18.48 | 3.058 | -7.688 | -12.54 | 100.7 | 0.8395 |  |  |  | -3.324 | -1.177 |  |  |  |  |  |  |
| tt_coil_low_cap_high temp=85 vdd=1.71 | 17.01 | 4.395 | -8.848 | -12.72 | 69.25 | 0.828 |  |  |  | -2.901 | -0.5553 |  |  |  |  |  |  |
| tt_coil_low_cap_high temp=85 vdd=1.89 | 17.34 | 4.29 | -8.136 | -12.76 | 87.05 | 0.8286 |  |  |  | -3.184 | -1.004 |  |  |  |  |  |  |
| tt_coil_high_cap_low temp=-40 vdd=1.71 | 18.5 | 3.305 | -8.736 | -12.67 | 94.98 | 0.8372 |  |  |  | -3.329 | -3.655 |  |  |  |  |  |  |
| tt_coil_high_cap_low temp=-40 vdd=1.89 | 18.98 | 3.202 | -8.47 | -12.63 | 99.92 | 0.8393 |  |  |  | -3.376 | -3.94 |  |  |  |  |  |  |
| tt_coil_high_cap_low temp=85 vdd=1.71 | 17.84 | 4.562 | -8.739 | -12.81 | 66.15 | 0.8278 |  |  |  | -2.875 | -2.823 |  |  |  |  |  |  |
| tt_coil_high_cap_low temp=85 vdd=1.89 | 17.99 | 4.46 | -8.941 | -12.84 | 84.45 | 0.8284 |  |  |  | -3.218 | -3.568 |  |  |  |  |  |  |
| tt_coil_high_cap_high temp=-40 vdd=1.71 | 18.64 | 3.429 | -8.302 | -12.82 | 99.95 | 0.8373 |  |  |  | -2.061 | -1.226 |  |  |  |  |  |  |
| tt_coil_high_cap_high temp=-40 vdd=1.89 | 19.19 | 3.324 | -8.323 | -12.78 | 105 | 0.8394 |  |  |  | -2.082 | -1.375 |  |  |  |  |  |  |
| tt_coil_high_cap_high temp=85 vdd=1.71 | 17.77 | 4.717 | -7.788 | -12.98 | 69.87 | 0.828 |  |  |  | -1.79 | -1.267 |  |  |  |  |  |  |
| tt_coil_high_cap_high temp=85 vdd=1.89 | 18.08 | 4.608 | -8.678 | -13.01 | 89.65 | 0.8285 |  |  |  | -1.95 | -1.195 |  |  |  |  |  |  |
| tt_coil_high_cap_high |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  |  | 7.657 |
| ss_hot_coil_low_cap_low temp=-40 vdd=1.71 | 16.6 | 3.271 | -8.027 | -12.6 | 86.81 | 0.7946 |  |  |  | -4.391 | -3.065 |  |  |  |  |  |  |
| ss_hot_coil_low_cap_low temp=-40 vdd=1.89 | 17.12 | 3.166 | -7.772 | -12.69 | 92.98 | 0.7967 |  |  |  | -4.492 | -3.346 |  |  |  |  |  |  |
| ss_hot_coil_low_cap_low temp=85 vdd=1.71 | 16.58 | 4.436 | -9.312 | -12.5 | 55.76 | 0.7896 |  |  |  | -3.593 | -2.407 |  |  |  |  |  |  |
| ss_hot_coil_low_cap_low temp=85 vdd=1.89 | 16.74 | 4.334 | -8.247 | -12.55 | 73.43 | 0.7902 |  |  |  | -4.235 | -3.096 |  |  |  |  |  |  |
| ss_hot_coil_low_cap_high temp=-40 vdd=1.71 | 16.59 | 3.393 | -7.894 | -12.71 | 98.71 | 0.7948 |  |  |  | -2.845 | -0.5729 |  |  |  |  |  |  |
| ss_hot_coil_low_cap_high temp=-40 vdd=1.89 | 17.15 | 3.285 | -7.676 | -12.79 | 105.8 | 0.7968 |  |  |  | -2.91 | -0.7396 |  |  |  |  |  |  |
| ss_hot_coil_low_cap_high temp=85 vdd=1.71 | 16.39 | 4.588 | -8.874 | -12.62 | 61.78 | 0.7899 |  |  |  | -2.306 | -0.2198 |  |  |  |  |  |  |
| ss_hot_coil_low_cap_high temp=85 vdd=1.89 | 16.72 | 4.482 | -8.046 | -12.66 | 83.44 | 0.7904 |  |  |  | -2.722 | -0.6163 |  |  |  |  |  |  |
| ss_hot_coil_high_cap_low temp=-40 vdd=1.71 | 17.33 | 3.536 | -8.748 | -12.8 | 91.42 | 0.7946 |  |  |  | -2.829 | -3.014 |  |  |  |  |  |  |
| ss_hot_coil_high_cap_low temp=-40 vdd=1.89 | 17.84 | 3.43 | -8.456 | -12.88 | 99.25 | 0.7966 |  |  |  | -2.903 | -3.311 |  |  |  |  |  |  |
| ss_hot_coil_high_cap_low temp=85 vdd=1.71 | 17.37 | 4.754 | -9.047 | -12.71 | 56.46 | 0.7895 |  |  |  | -2.227 | -2.25 |  |  |  |  |  |  |
| ss_hot_coil_high_cap_low temp=85 vdd=1.89 | 17.49 | 4.652 | -8.785 | -12.74 | 76.92 | 0.7902 |  |  |  | -2.693 | -3.015 |  |  |  |  |  |  |
| ss_hot_coil_high_cap_high temp=-40 vdd=1.71 | 17.34 | 3.657 | -8.632 | -12.98 | 102.7 | 0.7947 |  |  |  | -1.348 | -0.3136 |  |  |  |  |  |  |
| ss_hot_coil_high_cap_high temp=-40 vdd=1.89 | 17.89 | 3.549 | -8.381 | -13.06 | 110.3 | 0.7968 |  |  |  | -1.377 | -0.4534 |  |  |  |  |  |  |
| ss_hot_coil_high_cap_high temp=85 vdd=1.71 | 17.16 | 4.905 | -8.08 | -12.91 | 61.55 | 0.7898 |  |  |  | -1.06 | -0.6535 |  |  |  |  |  |  |
| ss_hot_coil_high_cap_high temp=85 vdd=1.89 | 17.47 | 4.796 | -8.621 | -12.93 | 84.94 | 0.7903 |  |  |  | -1.241 | -0.3728 |  |  |  |  |  |  |
| tt_low_rc_coil_q16 temp=-40 vdd=1.71 |  |  |  |  |  |  |  |  |  |  |  | -4.305 | -1.556 | 48.96 |  |  |  |
| tt_low_rc_coil_q16 temp=-40 vdd=1.89 |  |  |  |  |  |  |  |  |  |  |  | -4.375 | -1.846 | 52.09 |  | 83.57 |  |
| tt_low_rc_coil_q16 temp=85 vdd=1.71 |  |  |  |  |  |  |  |  |  |  |  | -3.7 | -0.6671 | 32.35 |  |  |  |
| tt_low_rc_coil_q16 temp=85 vdd=1.89 |  |  |  |  |  |  |  |  |  |  |  | -4.148 | -1.423 | 43.44 |  | 82.8 |  |
| ss_low_rc_coil_q16 temp=-40 vdd=1.71 |  |  |  |  |  |  |  |  |  |  |  | -4.215 | **0.02343 miss** | 41.72 |  |  |  |
| ss_low_rc_coil_q16 temp=-40 vdd=1.89 |  |  |  |  |  |  |  |  |  |  |  | -4.346 | -0.3081 | 47.4 | 1.015e-06 | 72.81 |  |
| ss_low_rc_coil_q16 temp=85 vdd=1.71 |  |  |  |  |  |  |  |  |  |  |  | -3.816 | **0.5023 miss** | 20.1 |  |  |  |
| ss_low_rc_coil_q16 temp=85 vdd=1.89 |  |  |  |  |  |  |  |  |  |  |  | -3.96 | **0.1926 miss** | 33.05 |  | 73.75 |  |
| ff_low_rc_coil_q16 temp=-40 vdd=1.71 |  |  |  |  |  |  |  |  |  |  |  | -4.597 | -3.545 | 54.24 |  |  |  |
| ff_low_rc_coil_q16 temp=-40 vdd=1.89 |  |  |  |  |  |  |  |  |  |  |  | -4.639 | -3.867 | 57.73 | 3.568e-07 | 104.9 |  |
| ff_low_rc_coil_q16 temp=85 vdd=1.71 |  |  |  |  |  |  |  |  |  |  |  | -4.226 | -3.26 | 57.14 |  |  |  |
| ff_low_rc_coil_q16 temp=85 vdd=1.89 |  |  |  |  |  |  |  |  |  |  |  | -4.358 | -3.654 | 61.24 |  | 107.4 |  |

## Verdict

The sign-off's verdict on this configuration was OPEN, and on its rows:

| Row | Status | Worst |
|---|---|---|
| s21 | pass | 13.8981 dB (at least 9) at ff_high_rc temp=85 vdd=1.71; 68 values from 13.898 to 20.022 |
| nf | pass | 5.1794 dB (at most 5.5) at ff_high_rc temp=85 vdd=1.71; 68 values from 2.9387 to 5.1794 |
| s11 | pass | -7.6344 dB (at most -7) at ss_low_rc temp=-40 vdd=1.89; 68 values from -9.3121 to -7.6344 |
| s22 | pass | -11.3973 dB (at most -10) at ff_low_rc temp=-40 vdd=1.89; 68 values from -13.064 to -11.397 |
| rollett_k | pass | 33.7196 (at least 1) at ss_low_rc temp=85 vdd=1.71; 68 values from 33.72 to 110.28 |
| delta | pass | 0.880751 (at most 1) at ff_low_rc temp=-40 vdd=1.89; 68 values from 0.78952 to 0.88075 |
| bias_settle | pass | -0.476499 us (at most 2) at ss_high_rc temp=-40 vdd=1.71; 36 values from -1.0584 to -0.4765 |
| det_monotonic | pass | 9.17572 mV/dB (at least 0.05) at ff_high_rc_hot; 6 values from 9.1757 to 20.673 |
| det_s21_shift | pass | 0.0432734 dB (at most 0.5) at ss_high_rc temp=85 vdd=1.71; 36 values from 0.020731 to 0.043273 |
| s21_below_band | pass | -1.06017 dB (at most 0) at ss_hot_coil_high_cap_high temp=85 vdd=1.71; 68 values from -4.7956 to -1.0602 |
| s21_above_band | pass | -0.0903307 dB (at most 0) at ss_low_rc temp=85 vdd=1.89; 68 values from -4.3715 to -0.090331 |
| s21_below_band_coil_q16 | pass | -3.69955 dB (at most 0) at tt_low_rc_coil_q16 temp=85 vdd=1.71; 12 values from -4.6386 to -3.6995 |
| s21_above_band_coil_q16 | fail | 0.502339 dB (at most 0) at ss_low_rc_coil_q16 temp=85 vdd=1.71; 12 values from -3.8667 to 0.50234, 3 outside |
| rollett_k_coil_q16 | pass | 20.1023 (at least 1) at ss_low_rc_coil_q16 temp=85 vdd=1.71; 12 values from 20.102 to 61.237 |
| kick_ringing | pass | 2.76343e-06 (at most 0.001) at ff_low_rc temp=-40 vdd=1.89; 4 values from 3.5676e-07 to 2.7634e-06 |
| gate_loop_resistance | pass | 72.8102 ohm (at least 5) at ss_low_rc_coil_q16 temp=-40 vdd=1.89; 12 values from 72.81 to 119.35 |
| coil_srf | pass | 7.6566 GHz (at least 7.5) at tt_coil_high_cap_high |

Every miss must be listed in signoff/pending with its figure:

- s21_above_band_coil_q16 at ss_low_rc_coil_q16 temp=-40 vdd=1.71: 0.02343
- s21_above_band_coil_q16 at ss_low_rc_coil_q16 temp=85 vdd=1.71: 0.5023
- s21_above_band_coil_q16 at ss_low_rc_coil_q16 temp=85 vdd=1.89: 0.1926
