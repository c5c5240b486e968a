# saruwb at the crossings

Each block's short benches are run at the crossings that the specification's ranges allow: slow and cold, fast and hot at low supply, transistors against resistors and MIM, and the coils off their values at tt and at the ss_hot conditions. The rows are the specification's binding rows with its limits, held at these crossings in signoff/crossings.toml, so CI judges them too.

This page was written on 2026-12-24 by `make crossings`, which runs `signoff run signoff/crossings.toml` and then `python -m saruwb.crossings` on its results in build/signoff/crossings. The netlist simulated was: schematic.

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
| s21 | at least 9 dB | 16.56 | 15.14 | 17.8 | 10.49 | 16.31 | 12.69 | 16.73 | 16.2 | 17.48 | 16.91 | 14.91 | 14.12 | 15.58 | 14.73 |
| nf | at most 5.5 dB | 4.276 | 5.469 | 3.639 | **6.51 miss** | 4.812 | **7.125 miss** | 4.705 | 4.787 | 5.063 | 5.178 | **6.251 miss** | **6.462 miss** | **6.73 miss** | **7.086 miss** |
| s11 | at most -7 dB | -8.253 | **-4.347 miss** | **-6.535 miss** | **-3.623 miss** | **-6.746 miss** | **-6.186 miss** | -8.147 | -7.773 | -8.89 | **-6.825 miss** | **-6.005 miss** | **-5.546 miss** | **-4.075 miss** | **-5.562 miss** |
| s22 | at most -10 dB | -15.53 | -14.37 | -14 | -13.14 | -14.72 | -17.57 | -15.36 | -15.43 | -15.44 | -15.53 | -17.34 | -17.46 | -17.55 | -17.6 |
| rollett_k | at least 1 | 83.36 | 74.53 | 41.99 | 45.67 | 100 | 159.2 | 58.28 | 134.8 | 54.53 | 121.5 | 61.67 | 121 | 56.49 | 111.4 |
| delta | at most 1 | 0.8518 | 0.8855 | 0.8832 | 0.8915 | 0.8344 | 0.8176 | 0.8549 | 0.855 | 0.8549 | 0.8549 | 0.817 | 0.8171 | 0.8169 | 0.817 |
| bias_settle | at most 2 us | -0.7431 | -0.5185 | -0.5861 | -0.2723 | -0.8252 | -0.9002 | not held | not held | not held | not held | not held | not held | not held | not held |
| det_monotonic | at least 0.05 mV/dB | 12.53 | 9.281 | 18.31 | 10.58 | 11.42 | 4.788 | not held | not held | not held | not held | not held | not held | not held | not held |
| det_s21_shift | at most 0.5 dB | 0.00734 | 0.01136 | 0.007607 | 0.01925 | 0.01033 | 0.008316 | not held | not held | not held | not held | not held | not held | not held | not held |

## Verdict

The sign-off's verdict on this configuration was FAIL, and on its rows:

| Row | Status | Worst |
|---|---|---|
| s21 | pass | 10.4887 dB (at least 9) at ss_low_rc_hot; 14 values from 10.489 to 17.8 |
| nf | fail | 7.12497 dB (at most 5.5) at ff_high_rc_hot; 14 values from 3.6387 to 7.125, 6 outside |
| s11 | fail | -3.62251 dB (at most -7) at ss_low_rc_hot; 14 values from -8.8899 to -3.6225, 10 outside |
| s22 | pass | -13.1433 dB (at most -10) at ss_low_rc_hot; 14 values from -17.603 to -13.143 |
| rollett_k | pass | 41.9932 (at least 1) at ss_low_rc_cold; 14 values from 41.993 to 159.24 |
| delta | pass | 0.891454 (at most 1) at ss_low_rc_hot; 14 values from 0.8169 to 0.89145 |
| bias_settle | pass | -0.272324 us (at most 2) at ss_low_rc_hot; 6 values from -0.90022 to -0.27232 |
| det_monotonic | pass | 4.7885 mV/dB (at least 0.05) at ff_high_rc_hot; 6 values from 4.7885 to 18.312 |
| det_s21_shift | pass | 0.019247 dB (at most 0.5) at ss_low_rc_hot; 6 values from 0.00734 to 0.019247 |

Every miss is listed in signoff/pending with its figure:

- nf at ss_low_rc_hot: 6.51
- nf at ff_high_rc_hot: 7.125
- nf at ss_hot_coil_low_cap_low: 6.251
- nf at ss_hot_coil_low_cap_high: 6.462
- nf at ss_hot_coil_high_cap_low: 6.73
- nf at ss_hot_coil_high_cap_high: 7.086
- s11 at ff_hot_low_supply: -4.347
- s11 at ss_low_rc_cold: -6.535
- s11 at ss_low_rc_hot: -3.623
- s11 at ff_high_rc_cold: -6.746
- s11 at ff_high_rc_hot: -6.186
- s11 at tt_coil_high_cap_high: -6.825
- s11 at ss_hot_coil_low_cap_low: -6.005
- s11 at ss_hot_coil_low_cap_high: -5.546
- s11 at ss_hot_coil_high_cap_low: -4.075
- s11 at ss_hot_coil_high_cap_high: -5.562
