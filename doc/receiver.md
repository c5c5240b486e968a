# saruwb receiver figures

saruwb is the first stage of a UWB ranging radio's receiver. This page gives the figures that a radio team needs for its link budget and its ranging error and that no row of the specification holds: the input compression at 4 GHz, the output clipping level, the gain lost beside a 5.8 GHz blocker, the group delay and its drift over temperature, and the pad capacitance that the input match can carry.

This page was written on 2026-12-25 by `python -m saruwb.receiver build/receiver`, the last step of `make receiver`. Every figure comes from `signoff sim bench/receiver.toml BENCH --corner C` on the extracted core, which is the saruwb_core cell extracted by Magic from the drawn layout with its parasitic capacitances, placed between the coils and leads of ip/saruwb.spice. The runs were made on commit 9fa9265. The decks are in bench/receiver/, and each section below names its bench and its runs. The corners are the five sign-off corners and, for the group delay only, tt at -40 C and 85 C (tt_cold and tt_hot). After a change to the circuit, run `make receiver` again to regenerate the page.

## Compression

A 4 GHz tone from a 50 ohm source drives rfin, with rfout loaded by 50 ohm and TEST low. It starts from the operating point at -40 dBm available and rises in 2 dB steps every 10 ns to -10 dBm. The gain of each step is read from the tone's amplitude over the last 2 ns of the step, 8 whole periods. The input P1dB is the available input power at which the gain is 1 dB below its value at -40 dBm, interpolated between the two steps around it, and the output P1dB is the power delivered to the load there. The runs are `signoff sim bench/receiver.toml compression --corner C`, and S21 at 4 GHz comes from the group delay runs below for comparison.

| Corner | Gain at -40 dBm (dB) | S21 at 4 GHz (dB) | Input P1dB (dBm) | Output P1dB (dBm) |
|---|---|---|---|---|
| tt | 15.40 | 15.46 | -25.7 | -11.3 |
| ss_cold | 14.47 | 14.54 | -27.4 | -13.9 |
| ss_hot | 13.83 | 13.87 | -24.4 | -11.6 |
| ff_cold | 17.32 | 17.39 | -27.3 | -11.0 |
| ff_hot | 14.11 | 14.15 | -22.5 | -9.4 |

Up to the step past P1dB, every reading is within 0.007 dB of the 2 ns before it, so the steps are settled.

## Output clipping

The buffer is a class-A source follower. Its sink, M4, carries a fixed current, so rfout can swing down only until the 50 ohm load draws all of it, at a peak of I(M4) x 50 ohm. The buffer bench reads I(M4) at the operating point of the extracted core. Because the extractor renumbers the devices, the bench finds M4's fingers in the configured netlist by the model, gate, source, length and total width of xm4 in ip/buffer.spice, and sums their drain currents (`signoff sim bench/receiver.toml buffer --corner C`, deck bench/receiver/buffer.sp). The measured peaks are those of rfout over the last 2 ns of the -10 dBm step of the compression runs, where the gain is far compressed. Each dBm figure is the power of a sine of that peak into 50 ohm.

| Corner | I(M4) (mA) | I(M4) x 50 ohm (mV) | I(M4) x 50 ohm (dBm) | Measured low peak (mV) | Measured low peak (dBm) | Measured high peak (mV) | Tone out at -10 dBm in (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 2.98 | 149 | -6.5 | 139 | -7.2 | 349 | -8.3 |
| ss_cold | 2.21 | 110 | -9.1 | 105 | -9.6 | 269 | -11.7 |
| ss_hot | 2.89 | 145 | -6.8 | 131 | -7.7 | 305 | -8.5 |
| ff_cold | 3.03 | 152 | -6.4 | 143 | -6.9 | 384 | -8.2 |
| ff_hot | 3.91 | 195 | -4.2 | 169 | -5.4 | 364 | -6.3 |

## Blocking

A -40 dBm tone at 4 GHz and a blocker at 5.8 GHz are summed in the 50 ohm source, both from the operating point. The tone's output amplitude is read from 20 to 30 ns of the transient, 2 whole common periods of the two frequencies. The gain loss is the tone's gain without the blocker less its gain beside it. In every run the tone's reading moves less than 0.05 dB from the first half of the window to the second. The runs are `signoff sim bench/receiver.toml blocking --corner C --at blocker=0` and `signoff sim bench/receiver.toml blocking --corner C --at blocker_dbm=-30,-20`.

| Corner | Tone gain without blocker (dB) | Gain loss, blocker at -30 dBm (dB) | Gain loss, blocker at -20 dBm (dB) | rfout low peak, blocker at -20 dBm (mV) |
|---|---|---|---|---|
| tt | 15.40 | 0.73 | 5.80 | 140 |
| ss_cold | 14.47 | 1.10 | 6.55 | 107 |

## Group delay

The group delay is -d(phase of S21)/d(omega), taken by central differences from the S-parameters on a 10 MHz grid from 2.5 to 5.5 GHz, with no pad capacitance. The runs are `signoff sim bench/receiver.toml sparam --corner C`. The spread is the greatest less the least group delay from 3.0 to 5.0 GHz.

| Corner | At 4 GHz (ps) | Least, 3.0 to 5.0 GHz (ps) | Greatest (ps) | Spread (ps) |
|---|---|---|---|---|
| tt | 126.4 | 112.6 | 304.7 | 192.1 |
| ss_cold | 120.6 | 106.7 | 291.3 | 184.6 |
| ss_hot | 127.3 | 119.3 | 263.0 | 143.8 |
| ff_cold | 143.2 | 127.9 | 327.0 | 199.1 |
| ff_hot | 144.3 | 130.8 | 321.8 | 191.0 |

The group delay moves from -40 C to 85 C as below. tt runs at 1.80 V with typical resistors and MIM, ss at 1.71 V with high ones and ff at 1.89 V with low ones. If you calibrate the radio's delay at one temperature, the change reads as distance, c times the delay change (10 ps is 3.0 mm). The last two columns give the change of greatest size anywhere from 3.0 to 5.0 GHz.

| Process | Corners | At 4 GHz, -40 C (ps) | At 4 GHz, 85 C (ps) | Change at 4 GHz (ps) | Ranging error (mm) | Greatest change in band (ps) | Its ranging error (mm) |
|---|---|---|---|---|---|---|---|
| tt | tt_cold, tt_hot | 125.9 | 128.1 | +2.23 | +0.67 | -12.47 | -3.74 |
| ss | ss_cold, ss_hot | 120.6 | 127.3 | +6.70 | +2.01 | -28.28 | -8.48 |
| ff | ff_cold, ff_hot | 143.2 | 144.3 | +1.10 | +0.33 | -5.20 | -1.56 |

## Pad capacitance

A capacitor from rfin to ground in the S-parameter deck stands for the pad and its ESD protection. S11 is the greatest from 3.0 to 5.0 GHz, against the specification's limit of -7 dB, with Lg1 at its value of 2.63 nH in ip/saruwb.spice. The runs are `signoff sim bench/receiver.toml sparam --corner C --at pad_c=0f,50f,100f,150f,200f,250f,300f`. The crossing is interpolated in dB between the two pads around it.

| Corner | S11 at 0 fF (dB) | S11 at 50 fF (dB) | S11 at 100 fF (dB) | S11 at 150 fF (dB) | S11 at 200 fF (dB) | S11 at 250 fF (dB) | S11 at 300 fF (dB) | Largest pad that holds |
|---|---|---|---|---|---|---|---|---|
| tt | -8.55 | -8.11 | -7.69 | -7.29 | -6.92 | -6.57 | -6.24 | 150 fF (crossing near 189 fF) |
| ss_cold | -8.51 | -8.07 | -7.64 | -7.25 | -6.88 | -6.53 | -6.21 | 150 fF (crossing near 184 fF) |
| ss_hot | -9.72 | -9.20 | -8.71 | -8.25 | -7.81 | -7.41 | -7.03 | 300 fF or more |
| ff_cold | -8.66 | -8.20 | -7.78 | -7.37 | -7.00 | -6.64 | -6.31 | 150 fF (crossing near 200 fF) |
| ff_hot | -9.69 | -9.16 | -8.67 | -8.20 | -7.77 | -7.37 | -6.99 | 250 fF (crossing near 299 fF) |

Every sign-off corner holds S11 with a pad of 150 fF, bound at tt, ss_cold and ff_cold.

## Retuning Lg1 for a larger pad

With a pad of 200 fF or 300 fF, Lg1 is stepped from 0.9 to 1.5 times its value in ip/saruwb.spice in steps of 0.05. A run sets it with `--at l_lg1=...`, which signoff places as a .param after the netlist's own, and ngspice keeps the last definition of a parameter. Each row gives the greatest S11 of the five sign-off corners, the corner where it occurs and the least S21 of the five, and the best value is the one with the lowest greatest S11. The runs are `signoff sim bench/receiver.toml sparam --corner C --at pad_c=P --at l_lg1=...`.

### 200 fF

| Lg1 (nH) | Greatest S11 (dB) | At | Least S21 (dB) |
|---|---|---|---|
| 2.367 | -6.13 | ss_cold | 13.42 |
| 2.4985 | -6.49 | ss_cold | 13.45 |
| 2.63 (nominal) | -6.88 | ss_cold | 13.46 |
| 2.7615 | -7.30 | ss_cold | 13.45 |
| 2.893 | -7.76 | ss_cold | 13.42 |
| 3.0245 | -8.23 | tt | 13.37 |
| 3.156 | -8.74 | tt | 13.30 |
| 3.2875 (best) | -9.30 | tt | 13.21 |
| 3.419 | -8.88 | ff_hot | 13.08 |
| 3.5505 | -7.99 | ff_hot | 12.90 |
| 3.682 | -7.22 | ff_hot | 12.70 |
| 3.8135 | -6.54 | ff_hot | 12.47 |
| 3.945 | -5.95 | ff_hot | 12.23 |

### 300 fF

| Lg1 (nH) | Greatest S11 (dB) | At | Least S21 (dB) |
|---|---|---|---|
| 2.367 | -5.54 | ss_cold | 13.30 |
| 2.4985 | -5.86 | ss_cold | 13.35 |
| 2.63 (nominal) | -6.21 | ss_cold | 13.39 |
| 2.7615 | -6.58 | ss_cold | 13.41 |
| 2.893 | -6.98 | tt | 13.40 |
| 3.0245 | -7.40 | tt | 13.38 |
| 3.156 | -7.84 | tt | 13.34 |
| 3.2875 | -8.33 | tt | 13.27 |
| 3.419 (best) | -8.86 | tt | 13.17 |
| 3.5505 | -8.80 | ff_hot | 13.03 |
| 3.682 | -7.81 | ff_hot | 12.83 |
| 3.8135 | -6.98 | ff_hot | 12.60 |
| 3.945 | -6.27 | ff_hot | 12.34 |

The noise figure at each best value, the greatest from 3.0 to 5.0 GHz, is below, beside that of the circuit without a pad. The runs are `signoff sim bench/receiver.toml noise --corner C --at pad_c=P --at l_lg1=L`, with the source and load noiseless and the 290 K source added after.

| Pad | Lg1 (nH) | Greatest S11 (dB) | NF at tt (dB) | NF at ss_cold (dB) | NF at ss_hot (dB) | NF at ff_cold (dB) | NF at ff_hot (dB) |
|---|---|---|---|---|---|---|---|
| none | 2.63 | -8.51 (holds) | 3.92 | 3.61 | 4.89 | 2.89 | 4.55 |
| 200 fF | 3.2875 | -9.30 (holds) | 4.39 | 4.05 | 5.41 | 3.30 | 5.06 |
| 300 fF | 3.419 | -8.86 (holds) | 4.53 | 4.18 | 5.56 | 3.42 | 5.20 |

The noise figure exceeds the specification's limit of 5.5 dB with 300 fF at ss_hot.

## Runs

`make receiver` made 51 runs of `signoff sim`, at most two at a time, each on one core. The longest took 73 s (compression at ff_hot).
