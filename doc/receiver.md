# saruwb receiver figures

saruwb is the first stage of a UWB ranging radio's receiver. This page gives the figures that a radio team needs for its link budget and its ranging error and that no row of the specification holds: the input compression at 4 GHz, the output clipping level, the gain lost beside a 5.8 GHz blocker, the group delay and its drift over temperature, and the pad capacitance that the input match can carry.

This page was written on 2026-12-25 by `python -m saruwb.receiver build/receiver`, the last step of `make receiver`. Every figure comes from `signoff sim bench/receiver.toml BENCH --corner C` on the extracted core, which is the saruwb_core cell extracted by Magic from the drawn layout with its parasitic capacitances, placed between the coils and leads of ip/saruwb.spice. The runs were made on commit 359e612, with uncommitted changes in the circuit, the benches or the measurement code. The decks are in bench/receiver/, and each section below names its bench and its runs. The corners are the five sign-off corners and, for the group delay only, tt at -40 C and 85 C (tt_cold and tt_hot). After a change to the circuit, run `make receiver` again to regenerate the page.

## Compression

A 4 GHz tone from a 50 ohm source drives rfin, with rfout loaded by 50 ohm and TEST low. It starts from the operating point at -40 dBm available and rises in 2 dB steps every 10 ns to -10 dBm. The gain of each step is read from the tone's amplitude over the last 2 ns of the step, 8 whole periods. The input P1dB is the available input power at which the gain is 1 dB below its value at -40 dBm, interpolated between the two steps around it, and the output P1dB is the power delivered to the load there. The runs are `signoff sim bench/receiver.toml compression --corner C`, and S21 at 4 GHz comes from the group delay runs below for comparison.

| Corner | Gain at -40 dBm (dB) | S21 at 4 GHz (dB) | Input P1dB (dBm) | Output P1dB (dBm) |
|---|---|---|---|---|
| tt | 18.65 | 18.71 | -26.7 | -9.0 |
| ss_cold | 17.69 | 17.78 | -28.3 | -11.6 |
| ss_hot | 17.28 | 17.34 | -25.8 | -9.6 |
| ff_cold | 20.49 | 20.57 | -27.9 | -8.4 |
| ff_hot | 17.27 | 17.31 | -23.1 | -6.9 |

Up to the step past P1dB, every reading is within 0.004 dB of the 2 ns before it, so the steps are settled.

## Output clipping

The buffer is a class-A source follower. Its sink, M4, carries a fixed current, so rfout can swing down only until the 50 ohm load draws all of it, at a peak of I(M4) x 50 ohm. The buffer bench reads I(M4) at the operating point of the extracted core. Because the extractor renumbers the devices, the bench finds M4's fingers in the configured netlist by the model, gate, source, length and total width of xm4 in ip/buffer.spice, and sums their drain currents (`signoff sim bench/receiver.toml buffer --corner C`, deck bench/receiver/buffer.sp). The measured peaks are those of rfout over the last 2 ns of the -10 dBm step of the compression runs, where the gain is far compressed. Each dBm figure is the power of a sine of that peak into 50 ohm.

| Corner | I(M4) (mA) | I(M4) x 50 ohm (mV) | I(M4) x 50 ohm (dBm) | Measured low peak (mV) | Measured low peak (dBm) | Measured high peak (mV) | Tone out at -10 dBm in (dBm) |
|---|---|---|---|---|---|---|---|
| tt | 2.97 | 149 | -6.6 | 141 | -7.0 | 438 | -4.9 |
| ss_cold | 2.21 | 110 | -9.1 | 106 | -9.5 | 349 | -7.7 |
| ss_hot | 2.89 | 144 | -6.8 | 134 | -7.5 | 395 | -5.1 |
| ff_cold | 3.03 | 151 | -6.4 | 144 | -6.8 | 467 | -5.0 |
| ff_hot | 3.90 | 195 | -4.2 | 173 | -5.2 | 459 | -3.2 |

## Blocking

A -40 dBm tone at 4 GHz and a blocker at 5.8 GHz are summed in the 50 ohm source, both from the operating point. The tone's output amplitude is read from 20 to 30 ns of the transient, 2 whole common periods of the two frequencies. The gain loss is the tone's gain without the blocker less its gain beside it. In every run the tone's reading moves less than 0.05 dB from the first half of the window to the second. The runs are `signoff sim bench/receiver.toml blocking --corner C --at blocker=0` and `signoff sim bench/receiver.toml blocking --corner C --at blocker_dbm=-30,-20`.

| Corner | Tone gain without blocker (dB) | Gain loss, blocker at -30 dBm (dB) | Gain loss, blocker at -20 dBm (dB) | rfout low peak, blocker at -20 dBm (mV) |
|---|---|---|---|---|
| tt | 18.65 | 0.53 | 4.89 | 144 |
| ss_cold | 17.69 | 1.01 | 5.77 | 111 |

## Group delay

The group delay is -d(phase of S21)/d(omega), taken by central differences from the S-parameters on a 10 MHz grid from 2.5 to 5.5 GHz, with no pad capacitance. The runs are `signoff sim bench/receiver.toml sparam --corner C`. The spread is the greatest less the least group delay from 3.0 to 5.0 GHz.

| Corner | At 4 GHz (ps) | Least, 3.0 to 5.0 GHz (ps) | Greatest (ps) | Spread (ps) |
|---|---|---|---|---|
| tt | 184.1 | 171.6 | 363.1 | 191.5 |
| ss_cold | 171.2 | 159.6 | 372.4 | 212.8 |
| ss_hot | 178.0 | 171.3 | 338.6 | 167.3 |
| ff_cold | 214.4 | 198.2 | 346.1 | 147.8 |
| ff_hot | 212.0 | 196.9 | 342.8 | 146.0 |

The group delay moves from -40 C to 85 C as below. tt runs at 1.80 V with typical resistors and MIM, ss at 1.71 V with high ones and ff at 1.89 V with low ones. If you calibrate the radio's delay at one temperature, the change reads as distance, c times the delay change (10 ps is 3.0 mm). The last two columns give the change of greatest size anywhere from 3.0 to 5.0 GHz.

| Process | Corners | At 4 GHz, -40 C (ps) | At 4 GHz, 85 C (ps) | Change at 4 GHz (ps) | Ranging error (mm) | Greatest change in band (ps) | Its ranging error (mm) |
|---|---|---|---|---|---|---|---|
| tt | tt_cold, tt_hot | 184.4 | 185.2 | +0.81 | +0.24 | -10.95 | -3.28 |
| ss | ss_cold, ss_hot | 171.2 | 178.0 | +6.78 | +2.03 | -33.78 | -10.13 |
| ff | ff_cold, ff_hot | 214.4 | 212.0 | -2.43 | -0.73 | -6.16 | -1.85 |

## Pad capacitance

A capacitor from rfin to ground in the S-parameter deck stands for the pad and its ESD protection. S11 is the greatest from 3.0 to 5.0 GHz, against the specification's limit of -7 dB, with Lg1 at its value of 3.175 nH in ip/saruwb.spice. The runs are `signoff sim bench/receiver.toml sparam --corner C --at pad_c=0f,50f,100f,150f,200f,250f,300f`. The crossing is interpolated in dB between the two pads around it.

| Corner | S11 at 0 fF (dB) | S11 at 50 fF (dB) | S11 at 100 fF (dB) | S11 at 150 fF (dB) | S11 at 200 fF (dB) | S11 at 250 fF (dB) | S11 at 300 fF (dB) | Largest pad that holds |
|---|---|---|---|---|---|---|---|---|
| tt | -8.45 | -8.01 | -7.60 | -7.21 | -6.84 | -6.50 | -6.17 | 150 fF (crossing near 179 fF) |
| ss_cold | -8.34 | -7.91 | -7.50 | -7.11 | -6.75 | -6.41 | -6.09 | 150 fF (crossing near 166 fF) |
| ss_hot | -9.30 | -8.82 | -8.36 | -7.93 | -7.52 | -7.13 | -6.77 | 250 fF (crossing near 268 fF) |
| ff_cold | -8.27 | -7.87 | -7.46 | -7.08 | -6.72 | -6.38 | -6.06 | 150 fF (crossing near 161 fF) |
| ff_hot | -8.34 | -8.78 | -8.31 | -7.87 | -7.46 | -7.08 | -6.72 | 250 fF (crossing near 261 fF) |

Every sign-off corner holds S11 with a pad of 150 fF, bound at tt, ss_cold and ff_cold.

## Retuning Lg1 for a larger pad

With a pad of 200 fF or 300 fF, Lg1 is stepped from 0.9 to 1.5 times its value in ip/saruwb.spice in steps of 0.05. A run sets it with `--at l_lg1=...`, which signoff places as a .param after the netlist's own, and ngspice keeps the last definition of a parameter. Each row gives the greatest S11 of the five sign-off corners, the corner where it occurs and the least S21 of the five, and the best value is the one with the lowest greatest S11. The runs are `signoff sim bench/receiver.toml sparam --corner C --at pad_c=P --at l_lg1=...`.

### 200 fF

| Lg1 (nH) | Greatest S11 (dB) | At | Least S21 (dB) |
|---|---|---|---|
| 2.8575 | -5.86 | ff_cold | 16.70 |
| 3.0162 | -6.27 | ff_cold | 16.66 |
| 3.175 (nominal) | -6.72 | ff_cold | 16.53 |
| 3.3337 | -7.21 | ff_cold | 16.33 |
| 3.4925 | -7.75 | ff_cold | 16.09 |
| 3.6512 (best) | -8.29 | ff_hot | 15.84 |
| 3.81 | -7.31 | ff_hot | 15.55 |
| 3.9687 | -6.48 | ff_hot | 15.25 |
| 4.1275 | -5.78 | ff_hot | 14.93 |
| 4.2862 | -5.18 | ff_hot | 14.61 |
| 4.445 | -4.66 | ff_hot | 14.27 |
| 4.6037 | -4.22 | ff_hot | 13.92 |
| 4.7625 | -3.83 | ff_hot | 13.58 |

### 300 fF

| Lg1 (nH) | Greatest S11 (dB) | At | Least S21 (dB) |
|---|---|---|---|
| 2.8575 | -5.30 | ff_cold | 16.65 |
| 3.0162 | -5.66 | ff_cold | 16.67 |
| 3.175 (nominal) | -6.06 | ff_cold | 16.64 |
| 3.3337 | -6.49 | ff_cold | 16.47 |
| 3.4925 | -6.97 | ff_cold | 16.24 |
| 3.6512 | -7.49 | ff_cold | 15.98 |
| 3.81 (best) | -7.98 | ff_hot | 15.69 |
| 3.9687 | -6.94 | ff_hot | 15.38 |
| 4.1275 | -6.09 | ff_hot | 15.04 |
| 4.2862 | -5.39 | ff_hot | 14.69 |
| 4.445 | -4.79 | ff_hot | 14.33 |
| 4.6037 | -4.29 | ff_hot | 13.97 |
| 4.7625 | -3.86 | ff_hot | 13.60 |

The noise figure at each best value, the greatest from 3.0 to 5.0 GHz, is below, beside that of the circuit without a pad. The runs are `signoff sim bench/receiver.toml noise --corner C --at pad_c=P --at l_lg1=L`, with the source and load noiseless and the 290 K source added after.

| Pad | Lg1 (nH) | Greatest S11 (dB) | NF at tt (dB) | NF at ss_cold (dB) | NF at ss_hot (dB) | NF at ff_cold (dB) | NF at ff_hot (dB) |
|---|---|---|---|---|---|---|---|
| none | 3.175 | -8.27 (holds) | 3.90 | 3.46 | 4.67 | 3.07 | 4.68 |
| 200 fF | 3.6512 | -8.29 (holds) | 4.18 | 3.72 | 4.97 | 3.32 | 4.99 |
| 300 fF | 3.81 | -7.98 (holds) | 4.38 | 3.90 | 5.18 | 3.49 | 5.19 |

The noise figure stays within the specification's limit of 5.5 dB at every corner.

## Runs

`make receiver` made 51 runs of `signoff sim`, at most two at a time, each on one core. The longest took 76 s (compression at ff_hot).
