# saruwb production test window

The production test reads atest with no tone and then with a 4 GHz tone of -30 dBm available from a 50 ohm source, at 27 C and 1.80 V, with TEST high and rfout loaded by 50 ohm. A part passes when atest rises by at least 11.72 mV.

This page was written on 2026-12-24 by `python -m saruwb.passwindow build/passwindow`, the last step of `make pass-window`, from the runs that `make pass-window` makes. They are bench/passwindow.sp (tones) and bench/enable.sp (TEST rising) on the extracted core with `signoff sim bench/passwindow.toml` at each corner below, the tones again with 20 fixed-seed mismatch samples at tt_typical_rc, and the tones on a low-gain copy. The runs simulated the circuit of commit ba30c45. A window holds only for the circuit that it was derived on, so it must be derived again after any change to ip/ or layout/.

The circuit has changed since this window was derived: the power-down pin en with its bias switches, a gated detector, and a replica gate of its own (pmirror) fed by a copy of the reference were added to the schematic and the layout. The window below was not derived again on the present circuit, so it is the window of commit ba30c45 only.

## Rule

The detector on rfout sees only the output power, so the rise of a part whose gain at 4 GHz is exactly 9 dB is the rise that the same corner gives at -21 dBm out. It is read off each corner's rise against output power, on a straight line of log(rise) against dBm between the two tones around it. Mismatch spreads that rise by a sigma of 4.11% (20 samples at tt, 7.95 to 9.27 mV), and the window allows 3 sigma of it, a factor of 1.131. The lower limit is the greatest rise of a 9 dB part times that factor, at fs_low_rc. There is no upper limit, because a higher gain is no fault.

At -30 dBm every corner's gain is within 0.38 dB of its gain at -40 dBm. After a tone is applied atest settles within 0.1 mV in at most 98 ns, and after TEST rises within 0.1 mV in at most 1.50 us.

## Corners

| Corner | No tone (mV) | Settling after TEST (us) | Gain at -40 dBm (dB) | Gain at -35 dBm (dB) | Gain at -30 dBm (dB) | Gain at -25 dBm (dB) | Gain at -20 dBm (dB) | Rise at -30 dBm (mV) | Rise of a 9 dB part (mV) | Rise with a weak detector (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_typical_rc | 150.0 | 1.40 | 15.38 | 15.31 | 15.08 | 14.24 | 11.25 | 31.50 | 8.466 | 27.85 |
| tt_high_rc | 135.1 | 1.50 | 13.90 | 13.81 | 13.53 | 12.57 | 9.37 | 22.06 | 7.638 | 19.50 |
| tt_low_rc | 173.7 | 1.29 | 16.77 | 16.72 | 16.56 | 15.96 | 13.51 | 43.95 | 10.083 | 38.85 |
| ss_typical_rc | 157.2 | 1.41 | 15.40 | 15.34 | 15.14 | 14.42 | 11.63 | 32.59 | 8.904 | 28.81 |
| ss_high_rc | 141.0 | 1.50 | 14.16 | 14.08 | 13.82 | 12.92 | 9.78 | 24.06 | 7.874 | 21.27 |
| ss_low_rc | 183.0 | 1.30 | 16.20 | 16.16 | 16.04 | 15.60 | 13.67 | 39.58 | 9.857 | 34.99 |
| ff_typical_rc | 144.5 | 1.40 | 15.08 | 15.01 | 14.76 | 13.90 | 10.92 | 28.73 | 8.038 | 25.40 |
| ff_high_rc | 130.8 | 1.50 | 13.45 | 13.36 | 13.09 | 12.15 | 9.09 | 19.52 | 7.498 | 17.26 |
| ff_low_rc | 166.3 | 1.29 | 16.80 | 16.74 | 16.55 | 15.85 | 13.17 | 43.22 | 10.358 | 38.21 |
| sf_typical_rc | 148.1 | 1.40 | 15.49 | 15.41 | 15.17 | 14.30 | 11.18 | 31.92 | 8.345 | 28.22 |
| sf_high_rc | 133.5 | 1.50 | 13.97 | 13.88 | 13.59 | 12.58 | 9.27 | 22.14 | 7.567 | 19.57 |
| sf_low_rc | 171.3 | 1.29 | 16.98 | 16.93 | 16.75 | 16.12 | 13.51 | 45.57 | 9.682 | 40.28 |
| fs_typical_rc | 152.0 | 1.41 | 15.24 | 15.17 | 14.95 | 14.16 | 11.30 | 30.85 | 8.501 | 27.27 |
| fs_high_rc | 136.8 | 1.50 | 13.81 | 13.72 | 13.45 | 12.53 | 9.46 | 21.81 | 7.708 | 19.28 |
| fs_low_rc | 176.2 | 1.30 | 16.48 | 16.44 | 16.28 | 15.73 | 13.47 | 41.60 | 10.359 | 36.78 |

## Result

| Quantity | Figure |
|---|---|
| Lower limit of the rise at -30 dBm | 11.72 mV |
| Least rise of a good part, detector 3 sigma weak | 17.26 mV (ff_high_rc) |
| Least rise of the mismatch samples at tt | 27.12 mV |
| Good parts | pass at every corner |
| Low-gain copy, gain at -30 dBm (fs_low_rc) | 8.06 dB |
| Its rise, and with a detector 3 sigma strong | 6.72 mV, 7.60 mV |
| Low-gain copy | fails, as it must |

The low-gain copy is the project with tests/faults/low_gain.patch applied, which sets Lg2 off its value so that the gain at 4 GHz falls to about 8 dB at the corner where a 9 dB part rises most.

## Check of the rule

The copy puts out -21.94 dBm at the test tone and rises 6.72 mV. Read off the good part's tones at the same output power, as the rule reads a 9 dB part, the rise would be 9.32 mV. The rule reads high there, so the lower limit errs high, and parts near 9 dB fail sooner rather than parts below it passing.
