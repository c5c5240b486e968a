# saruwb production test window

The production test reads atest with no tone and then with a 4 GHz tone of -30 dBm available from a 50 ohm source, at 27 C and 1.80 V, with TEST high and rfout loaded by 50 ohm. A part passes when atest rises by at least 9.28 mV.

This page was written on 2026-12-25 by `python -m saruwb.passwindow build/passwindow`, the last step of `make pass-window`, from the runs that `make pass-window` makes. They are bench/passwindow.sp (tones) and bench/enable.sp (TEST rising) on the extracted core with `signoff sim bench/passwindow.toml` at each corner below, the tones again with 20 fixed-seed mismatch samples at tt_typical_rc, and the tones on a low-gain copy. The runs simulated the circuit of commit b4234ce. A window holds only for the circuit that it was derived on, so it must be derived again after any change to ip/ or layout/.

## Rule

The detector on rfout sees only the output power, so the rise of a part whose gain at 4 GHz is exactly 9 dB is the rise that the same corner gives at -21 dBm out. It is read off each corner's rise against output power, on a straight line of log(rise) against dBm between the two tones around it. Mismatch spreads that rise by a sigma of 3.70% (20 samples at tt, 7.53 to 8.69 mV), and the window allows 3 sigma of it, a factor of 1.117. The lower limit is the greatest rise of a 9 dB part times that factor, at ss_high_rc. There is no upper limit, because a higher gain is no fault.

At -30 dBm every corner's gain is within 0.48 dB of its gain at -45 dBm. After a tone is applied atest settles within 0.1 mV in at most 82 ns, and after TEST rises within 0.1 mV in at most 0.26 us.

## Corners

| Corner | No tone (mV) | Settling after TEST (us) | Gain at -45 dBm (dB) | Gain at -40 dBm (dB) | Gain at -35 dBm (dB) | Gain at -30 dBm (dB) | Gain at -25 dBm (dB) | Gain at -20 dBm (dB) | Rise at -30 dBm (mV) | Rise of a 9 dB part (mV) | Rise with a weak detector (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_typical_rc | 148.5 | 0.26 | 18.59 | 18.56 | 18.47 | 18.16 | 17.09 | 13.80 | 64.98 | 8.001 | 58.15 |
| tt_high_rc | 147.5 | 0.25 | 17.75 | 17.72 | 17.62 | 17.29 | 16.14 | 12.73 | 57.22 | 8.196 | 51.20 |
| tt_low_rc | 150.4 | 0.24 | 19.49 | 19.47 | 19.39 | 19.12 | 18.17 | 15.08 | 73.71 | 7.519 | 65.96 |
| ss_typical_rc | 149.2 | 0.26 | 18.49 | 18.47 | 18.38 | 18.10 | 17.07 | 13.85 | 63.30 | 8.050 | 56.65 |
| ss_high_rc | 148.1 | 0.24 | 17.78 | 17.75 | 17.65 | 17.33 | 16.20 | 12.81 | 57.26 | 8.301 | 51.24 |
| ss_low_rc | 151.2 | 0.24 | 19.24 | 19.22 | 19.14 | 18.90 | 18.03 | 15.09 | 69.19 | 7.805 | 61.92 |
| ff_typical_rc | 149.0 | 0.25 | 18.43 | 18.40 | 18.31 | 18.02 | 17.00 | 13.82 | 63.35 | 8.065 | 56.69 |
| ff_high_rc | 148.1 | 0.25 | 17.52 | 17.49 | 17.40 | 17.09 | 16.01 | 12.76 | 54.95 | 8.147 | 49.18 |
| ff_low_rc | 150.8 | 0.24 | 19.44 | 19.42 | 19.34 | 19.08 | 18.14 | 15.08 | 73.62 | 7.868 | 65.89 |
| sf_typical_rc | 147.0 | 0.26 | 18.64 | 18.61 | 18.52 | 18.21 | 17.09 | 13.69 | 65.24 | 8.043 | 58.38 |
| sf_high_rc | 146.1 | 0.25 | 17.79 | 17.76 | 17.65 | 17.31 | 16.12 | 12.59 | 57.17 | 8.212 | 51.17 |
| sf_low_rc | 149.0 | 0.24 | 19.58 | 19.55 | 19.47 | 19.20 | 18.21 | 15.01 | 74.56 | 7.421 | 66.73 |
| fs_typical_rc | 149.9 | 0.26 | 18.50 | 18.47 | 18.38 | 18.08 | 17.05 | 13.88 | 64.13 | 8.180 | 57.40 |
| fs_high_rc | 148.9 | 0.25 | 17.68 | 17.65 | 17.55 | 17.23 | 16.13 | 12.84 | 56.78 | 8.222 | 50.81 |
| fs_low_rc | 151.9 | 0.24 | 19.37 | 19.35 | 19.27 | 19.01 | 18.09 | 15.13 | 72.21 | 7.903 | 64.62 |

## Result

| Quantity | Figure |
|---|---|
| Lower limit of the rise at -30 dBm | 9.28 mV |
| Least rise of a good part, detector 3 sigma weak | 49.18 mV (ff_high_rc) |
| Least rise of the mismatch samples at tt | 53.26 mV |
| Good parts | pass at every corner |
| Low-gain copy, gain at -30 dBm (ss_high_rc) | 8.02 dB |
| Its rise, and with a detector 3 sigma strong | 6.40 mV, 7.15 mV |
| Low-gain copy | fails, as it must |

The low-gain copy is the project with tests/faults/low_gain.patch applied, which sets Lg2 off its value so that the gain at 4 GHz falls to about 8 dB at the corner where a 9 dB part rises most.

## Check of the rule

The copy puts out -21.98 dBm at the test tone and rises 6.40 mV. Read off the good part's tones at the same output power, as the rule reads a 9 dB part, the rise would be 6.67 mV. The rule reads high there, so the lower limit errs high, and parts near 9 dB fail sooner rather than parts below it passing.
