# saruwb at the crossings

Each block's short benches are run at the crossings that the specification's ranges allow: slow and cold, fast and hot at low supply, transistors against resistors and MIM, and the coils off their values at tt and at the ss_hot conditions. The rows are the specification's binding rows with its limits, held at these crossings in signoff/crossings.toml, so CI judges them too.

This page was written on 2026-12-24 by `make crossings`, which runs `signoff run signoff/crossings.toml` and then `python -m saruwb.crossings` on its results in build/signoff/crossings. The netlist simulated was: configured.

## Crossings

| Crossing | Process | Supply (V) | Temperature (C) | Resistors and MIM | Coil value | Coil port capacitance |
|---|---|---|---|---|---|---|
| ss_cold_typical_rc | ss | 1.71 | -40 | typical | 1 x | 1 x |
| ff_hot_low_supply | ff | 1.71 | 85 | low | 1 x | 1 x |
| ss_low_rc_cold | ss | 1.71 | -40 | low | 1 x | 1 x |
| ss_low_rc_hot | ss | 1.71 | 85 | low | 1 x | 1 x |
| ff_high_rc_cold | ff | 1.89 | -40 | high | 1 x | 1 x |
| ff_high_rc_hot | ff | 1.89 | 85 | high | 1 x | 1 x |
| tt_coil_low_cap_low | tt | 1.8 | 27 | typical | 0.95 x | 0.8 x |
| tt_coil_low_cap_high | tt | 1.8 | 27 | typical | 0.95 x | 1.2 x |
| tt_coil_high_cap_low | tt | 1.8 | 27 | typical | 1.05 x | 0.8 x |
| tt_coil_high_cap_high | tt | 1.8 | 27 | typical | 1.05 x | 1.2 x |
| ss_hot_coil_low_cap_low | ss | 1.71 | 85 | high | 0.95 x | 0.8 x |
| ss_hot_coil_low_cap_high | ss | 1.71 | 85 | high | 0.95 x | 1.2 x |
| ss_hot_coil_high_cap_low | ss | 1.71 | 85 | high | 1.05 x | 0.8 x |
| ss_hot_coil_high_cap_high | ss | 1.71 | 85 | high | 1.05 x | 1.2 x |

A coil's series loss follows its scaled value, so its Q at 4 GHz stays 8.

## Results

| Row | Limit | ss_cold_typical_rc | ff_hot_low_supply | ss_low_rc_cold | ss_low_rc_hot | ff_high_rc_cold | ff_high_rc_hot | tt_coil_low_cap_low | tt_coil_low_cap_high | tt_coil_high_cap_low | tt_coil_high_cap_high | ss_hot_coil_low_cap_low | ss_hot_coil_low_cap_high | ss_hot_coil_high_cap_low | ss_hot_coil_high_cap_high |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| s21 | at least 9 dB | 14.55 | 13.77 | 16.22 | 13.04 | 13.3 | 11.01 | 14.57 | 14.34 | 15.32 | 15.07 | 13.11 | 12.78 | 13.88 | 13.52 |
| nf | at most 5.5 dB | 3.359 | 4.42 | 2.936 | 4.091 | 3.69 | 5.483 | 3.749 | 3.846 | 3.97 | 4.05 | 4.772 | 4.876 | 5.008 | 5.09 |
| s11 | at most -7 dB | -8.224 | -9.229 | -8.246 | **-5.539 miss** | -8.479 | -9.213 | -8.713 | -8.115 | -8.994 | -8.557 | -9.873 | -9.059 | -10.05 | -9.518 |
| s22 | at most -10 dB | -12.29 | -12.18 | -11.95 | -12.04 | -12.51 | -12.61 | -12.36 | -12.39 | -12.44 | -12.49 | -12.21 | -12.25 | -12.33 | -12.41 |
| rollett_k | at least 1 | 5.221 | 21.09 | 2.023 | 1.938 | 18.59 | 30.06 | 6.699 | 12.39 | 6.133 | 12.2 | 11.71 | 19 | 10.82 | 17.08 |
| delta | at most 1 | 0.8288 | 0.8677 | 0.8643 | 0.8692 | 0.8105 | 0.7928 | 0.832 | 0.8321 | 0.832 | 0.8321 | 0.7886 | 0.7889 | 0.7884 | 0.7887 |
| bias_settle | at most 2 us | -0.6703 | -0.4968 | -0.5308 | -0.2741 | -1.14 | -1.253 | not held | not held | not held | not held | not held | not held | not held | not held |
| det_monotonic | at least 0.05 mV/dB | 7.768 | 5.525 | 11.38 | 5.965 | 6.043 | 3.493 | not held | not held | not held | not held | not held | not held | not held | not held |
| det_s21_shift | at most 0.5 dB | 0.03851 | 0.03691 | 0.03673 | 0.03884 | 0.02601 | 0.03923 | not held | not held | not held | not held | not held | not held | not held | not held |

## Verdict

The sign-off's verdict on this configuration was FAIL, and on its rows:

| Row | Status | Worst |
|---|---|---|
| s21 | pass | 11.0056 dB (at least 9) at ff_high_rc_hot; 14 values from 11.006 to 16.22 |
| nf | pass | 5.48284 dB (at most 5.5) at ff_high_rc_hot; 14 values from 2.9358 to 5.4828 |
| s11 | fail | -5.53944 dB (at most -7) at ss_low_rc_hot; 14 values from -10.054 to -5.5394, 1 outside |
| s22 | pass | -11.9454 dB (at most -10) at ss_low_rc_cold; 14 values from -12.614 to -11.945 |
| rollett_k | pass | 1.93818 (at least 1) at ss_low_rc_hot; 14 values from 1.9382 to 30.063 |
| delta | pass | 0.869192 (at most 1) at ss_low_rc_hot; 14 values from 0.78843 to 0.86919 |
| bias_settle | pass | -0.274102 us (at most 2) at ss_low_rc_hot; 6 values from -1.2526 to -0.2741 |
| det_monotonic | pass | 3.4926 mV/dB (at least 0.05) at ff_high_rc_hot; 6 values from 3.4926 to 11.375 |
| det_s21_shift | pass | 0.0392256 dB (at most 0.5) at ff_high_rc_hot; 6 values from 0.026009 to 0.039226 |

Every miss is listed in signoff/pending with its figure:

- s11 at ss_low_rc_hot: -5.539
