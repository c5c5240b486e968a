# saruwb datasheet

saruwb is a 3.0 to 5.0 GHz low-noise amplifier for the receive front end of UWB ranging radios on SKY130. A cascoded, inductively degenerated input stage and a second common-source stage stacked above it share one supply current, a source follower drives the 50 ohm output, and a square-law detector on the output gives a DC voltage on the atest pin when TEST is high. A production tester can screen the gain with a 4 GHz tone and a voltmeter, as described under Production test. Between a radio's exchanges the en pin puts the amplifier in power-down, where it draws well under a microamp.

The core (`saruwb_core`) is drawn by layout/saruwb_core.py and contains only transistors (nfet_01v8, pfet_01v8), res_high_po resistors and MIM capacitors. You place the five coils outside it. `saruwb` in ip/saruwb.spice is the core with its coils and pin leads, and is the circuit that every figure below was simulated with.

## Block diagram

```
                                     vdd
                                      |
                                      Ld 1.75 nH
                                      |
                                      Rd 20 ohm
                                      |
                                      d2 ----------- M3 ---+--- Cout 10 pF --- rfout
                                      |                    |
       Lg2 5.24 nH --- g2 ---------- M2 (body on s2)       M4 3.0 mA
        |                             |
       Cs1 1.2 pF                     s2 --- Cbyp 10 pF --- vss
        |                             |
        |                             L1 5.25 nH, Rdamp 470 ohm across it
        |                             |
        +---------------------------- d1
                                      |
                                     M1c (gate at vb1c, bypassed)
                                      |
 rfin --- Lg1 3.175 nH --- Cin 3 pF --- g1 --- M1 375 um
                                      |
                                      s1 --- Ls1 0.725 nH --- vss

 rfout --- Cdet --- detector nfet --- pfet mirror x18 --- load and RC filter --- transmission gate --- atest
 test (weak pull-down) --- two inverters --- detector enable and gate drives
 bias: beta multiplier with start-up, cascoded M1 replica (vb1, vb1c), vdd divider (vb2), M4 replica (vb3), detector current (ibd)
 en (weak pull-up) --- two inverters --- asleep, awake: bias lines to their off rails, divider foot and start-up pull-up open, detector off
```

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | 50 ohm RF input, AC coupled by Cin |
| rfout | output | 50 ohm RF output, AC coupled by Cout |
| test | input | 1.8 V CMOS with a weak pull-down (about 4 uA). High enables the detector and the transmission gate to atest |
| atest | analog output | Filtered detector voltage, rising with tone level, when test is high. High impedance when test is low |
| en | input | 1.8 V CMOS with a weak pull-up (at most 0.2 uA). High runs the amplifier, low puts it in power-down. You can leave en open only where nothing but the core's own pin loads it. A pad or any added capacitance charges too slowly through the weak pull-up for the bias to settle in time after power-up, so drive en high or tie it to vdd there |
| vdd | supply | 1.71 to 1.89 V |
| vss | ground | |

The core's own pins are lg1, s1, d1, s2, cs1, g2, ld, rfout, test, atest, en, vdd and vss. The pins lg1 to ld connect to the coils below.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -40 to 85 C |
| Source and load at rfin and rfout | 50 ohm |
| Load on atest | up to 10 pF, at least 1 Mohm (the benches use a tester pin of 10 pF and 1 Mohm) |
| Supply current, test low, tt | 8.79 mA (limit 10 mA) |
| Ground | The source at rfin and the load at rfout return to vss with no shared lead. Inductance shared with vss (a bond wire or package lead) feeds the output back into the input stage, and the amplifier can oscillate. Every bench returns both ports and vss to one ideal node and holds vdd ideal |

The figures hold under these conditions at the five sign-off corners of the table below, which cover these ranges at the process, resistor and MIM corners.

## Coils

You supply the five coils. The design was simulated with lumped models (ip/coil.spice): a series inductance with a series loss for a Q of 8 at 4 GHz, and a capacitance of 12.5 fF per nH at each end to vss through 25 ohm. The values are the parameters l_lg1 to l_ld of ip/saruwb.spice. Q below is from an AC run of that model with one end grounded, and the self-resonance from the coils bench (bench/coils.sp) at the nominal values, `signoff sim signoff/crossings.toml coils --corner tt_typical_rc`.

| Coil | Connects | Value | Q at 4 GHz | Port capacitance, each end | Self-resonance |
|---|---|---|---|---|---|
| Lg1 | rfin to lg1 | 3.175 nH | 7.2 | 40 fF | 14.2 GHz |
| Ls1 | s1 to vss | 0.725 nH | 8.0 | 9 fF | above 60 GHz |
| L1 | d1 to s2 | 5.25 nH | 5.8 | 66 fF | 8.6 GHz |
| Lg2 | cs1 to g2 | 5.24 nH | 5.8 | 66 fF | 8.6 GHz |
| Ld | ld to vdd | 1.75 nH | 7.8 | 22 fF | 25.8 GHz |

Each coil may be 5% below or above its value with its port capacitance 20% below or above. With every coil at its stated Q of 8, every binding row holds with those tolerances at tt and at the ss_hot conditions on the extracted core (doc/crossings.md, from `make crossings`). Every coil self-resonates at 7.5 GHz, 1.5 times the band's top, or above with its value 5% high and its port capacitance 20% high (row coil_srf, 7.66 GHz for L1 and Lg2). The coils' loss is not what damps the interstage: with every coil at a Q of 16 the amplifier stays stable and a kick at rfin rings down, at the crossings where K is least. A drawn spiral with a better Q keeps the amplifier stable and lifts S21 above the band as doc/crossings.md gives, but the input match is held only at the stated Q of 8. With every coil at a Q of 16, S11 fails -7 dB at ff with low resistors and MIM, at 1.71 V and -40 C. The crossings run the Q-16 case only for stability and the gain outside the band, never for S11, so no run of the project gives that figure. Each lead from a core pin to its coil is estimated at 18 fF (ip/wires.spice), and longer leads must be added to that estimate.

## Performance

Every figure in this table comes from the extracted core with its coils and leads, from `signoff sim signoff/saruwb.toml BENCH --corner C`, which are the runs that `signoff run` judges in CI. The headroom row comes from `signoff sim signoff/core.toml headroom --corner C`. The figures are those of `signoff run signoff/saruwb.toml` and `signoff run signoff/core.toml` on the circuit of commit 359e612, and the plots below were drawn from `make plots` on the same circuit.

| Quantity | Bench | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Corner: process, supply, temperature | | | tt, 1.80 V, 27 C | ss, 1.71 V, -40 C | ss, 1.71 V, 85 C | ff, 1.89 V, -40 C | ff, 1.89 V, 85 C |
| Resistors and MIM | | | typical | high | high | low | low |
| S21, least from 3.0 to 5.0 GHz (dB) | sparam | at least 9 | 17.92 | 17.03 | 16.93 | 19.26 | 16.10 |
| Noise figure, greatest in band (dB) | noise | at most 5.5 | 3.90 | 3.46 | 4.67 | 3.07 | 4.68 |
| S11, greatest in band (dB) | sparam | at most -7 | -8.45 | -8.34 | -9.30 | -8.27 | -8.34 |
| S22, greatest in band (dB) | sparam | at most -10 | -12.79 | -12.76 | -12.67 | -11.40 | -12.59 |
| Rollett K, least from 0.1 to 20 GHz | sparam | above 1 | 89.6 | 93.4 | 58.0 | 100.9 | 105.3 |
| abs(delta), greatest from 0.1 to 20 GHz | sparam | below 1 | 0.832 | 0.795 | 0.790 | 0.881 | 0.863 |
| Greatest S21 from 0.1 to 2.5 GHz less the band's greatest (dB) | sparam | at most 0 | -3.22 | -2.80 | -2.23 | -4.13 | -3.87 |
| Greatest S21 from 5.8 to 20 GHz less the band's greatest (dB) | sparam | at most 0 | -2.17 | -1.64 | -1.13 | -3.51 | -3.30 |
| Bias settling after the end of a 10 us ramp (us) | startup | at most 2 | -0.95 | -0.48 | -0.78 | -0.75 | -0.89 |
| Supply current, test low (mA) | startup | at most 10 at tt | 8.79 | 6.48 | 8.77 | 8.59 | 11.31 |
| Transducer gain at 4 GHz, -30 dBm, after power-up (dB) | main | at least 9 | 18.14 | 16.98 | 16.85 | 19.86 | 17.00 |
| Detector slope, least step, -30 to -20 dBm (mV/dB) | detector | at least 0.05 | 17.24 | 15.18 | 11.64 | 27.61 | 11.43 |
| S21 shift with test raised (dB) | detload | below 0.5 | 0.035 | 0.036 | 0.043 | 0.021 | 0.033 |
| Stack headroom, Vds less Vdsat of M1 and M1c (V) | headroom | at least 0.05 | 0.145 | 0.114 | 0.083 | 0.171 | 0.161 |
| Gain flatness in band, stretch (dB) | sparam | at most 2 | 3.46 | 4.31 | 3.08 | 2.78 | 2.67 |
| IIP3 at 4 GHz, stretch (dBm) | iip3 | at least -10 at tt | -17.0 | | | |  |

Under mismatch (fixed seeds at tt, extracted core, `--samples 30`, 20 for the detector) the supply current with test low is 8.12 to 9.39 mA, with a mean plus three sigma of 9.76 mA, S21 17.29 to 18.38 dB, S11 -8.52 to -8.39 dB, the noise figure 3.79 to 4.05 dB and the detector slope 14.10 to 20.64 mV/dB.

![S21, S11 and S22 at the five corners](sparameters.png)

![Noise figure at the five corners](noise_figure.png)

`make views` writes the S-parameters of the extracted circuit at each corner as Touchstone files, build/views/saruwb_tt.s2p, saruwb_ss_cold.s2p, saruwb_ss_hot.s2p, saruwb_ff_cold.s2p and saruwb_ff_hot.s2p, from 0.1 to 20 GHz with test low. They are the outputs of the sparam bench and are not committed. The views of the core are thus the schematic (ip/saruwb_core.spice), the GDS (`make gds`), the LEF abstract (`make lef`), the Verilog black box (verilog/saruwb_core.v) and these Touchstone files. In the LEF and the Verilog en and test are inputs and every other pin is inout, as on the kit's analog pads, and the Verilog gives vdd and vss as ports only under USE_POWER_PINS. tests/test_verilog.py holds the module's ports against the .subckt line of ip/saruwb_core.spice and against the LEF's pins and directions. `make plots` draws the plots in this datasheet from those files, from the noise bench at each corner and from the pass-window run.

## Receiver figures

These are the figures that a ranging radio's team checks and no row of the specification holds. `make receiver` runs bench/receiver.toml on the extracted core and writes doc/receiver.md, which gives every run and figure. The runs below were made on commit 359e612 (its working tree differed from commit 7f410ac only in comments and docs).

| Figure at 4 GHz | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Input P1dB (dBm) | -26.7 | -28.3 | -25.8 | -27.9 | -23.1 |
| Output P1dB (dBm) | -9.0 | -11.6 | -9.6 | -8.4 | -6.9 |
| Buffer clipping level, I(M4) x 50 ohm (mV, dBm) | 149, -6.6 | 110, -9.1 | 144, -6.8 | 151, -6.4 | 195, -4.2 |
| Group delay (ps) | 184.1 | 171.2 | 178.0 | 214.4 | 212.0 |
| Group delay spread, 3.0 to 5.0 GHz (ps) | 191.5 | 212.8 | 167.3 | 147.8 | 146.0 |
| Largest pad capacitance at rfin that holds S11 (fF, of 0 to 300 in 50 fF steps) | 150 | 150 | 250 | 150 | 250 |

A -40 dBm tone at 4 GHz loses 0.53 dB of gain beside a 5.8 GHz blocker at -30 dBm available and 4.89 dB beside one at -20 dBm at tt (0.73 and 5.80 dB on the circuit before the interstage was damped), and 1.01 and 5.77 dB at ss_cold. The blocker reaches the buffer, whose class-A sink clips rfout's low peaks at I(M4) x 50 ohm, with S21 at 5.8 GHz 1.1 to 3.5 dB below the band's greatest.

The group delay at 4 GHz changes from -40 C to 85 C by +0.81 ps at tt, +6.78 ps at ss and -2.43 ps at ff, a ranging error of +0.24, +2.03 and -0.73 mm if you calibrate the delay at one temperature. Across the band the change is largest near 3 GHz, up to -33.8 ps (-10.1 mm) at ss.

A pad and ESD capacitance of 150 fF at rfin holds S11 at every corner (the crossing lies near 161 fF at ff_cold). For a larger pad, retune Lg1: 3.65 nH holds S11 at -8.29 dB or better with 200 fF and 3.81 nH at -7.98 dB with 300 fF, at the cost of up to 0.31 and 0.51 dB of noise figure (5.19 dB at ff_hot with 300 fF).

## Crossings

The rows also hold where the specification's ranges cross: every process (tt, ss, ff) with each resistor and MIM corner (typical, high, low), at 1.71 and 1.89 V and at -40 and 85 C, and the coils 5% off their value with 20% more or less port capacitance. signoff/crossings.toml holds them and doc/crossings.md gives every figure. The least margins in the sign-off run of the circuit of commit 359e612, on the extracted core:

| Row | Limit | Least margin | Where |
|---|---|---|---|
| S21 | at least 9 dB | 4.90 dB | ff, high resistors and MIM, 85 C, 1.71 V |
| Noise figure | at most 5.5 dB | 0.32 dB | ff, high resistors and MIM, 85 C, 1.71 V |
| S11 | at most -7 dB | 0.63 dB | ss, low resistors and MIM, -40 C, 1.89 V |
| S22 | at most -10 dB | 1.40 dB | ff, low resistors and MIM, -40 C, 1.89 V |
| Rollett K | at least 1 | 32.7 | ss, low resistors and MIM, 85 C, 1.71 V |
| abs(delta) | at most 1 | 0.12 | ff, low resistors and MIM, -40 C, 1.89 V |
| Bias settling | at most 2 us | 2.48 us | ss, high resistors and MIM, -40 C, 1.71 V |
| S21 shift with test raised | at most 0.5 dB | 0.46 dB | ss, high resistors and MIM, 85 C, 1.71 V |
| S21 from 0.1 to 2.5 GHz less the band's greatest | at most 0 dB | 1.06 dB | ss_hot, coils 5% high and port capacitance 20% high, 85 C, 1.71 V |
| S21 from 5.8 to 20 GHz less the band's greatest | at most 0 dB | 0.09 dB | ss, low resistors and MIM, 85 C, 1.89 V |

The interstage's damping is held at the crossings too, with the coils at their stated Q of 8 and again with every coil at a Q of 16, because drawn spirals can beat the stated Q. At the low resistor and MIM crossings, where the current is greatest and the bypass and M2's gate capacitance least, the gate loop of M2 (Cs1, Lg2, M2's gate to its bypassed source) keeps at least 72.8 ohm of series resistance from 3 to 7 GHz (row gate_loop_resistance, at least 5 ohm), K stays at 20.1 or above with the coils at a Q of 16, and a 0.2 V, 20 ps kick at rfin has fallen to 3e-6 of its first swing at g2, s2 and d1 from 15 to 30 ns later (row kick_ringing, at most 1e-3, at ss and ff with low resistors and MIM, -40 C, 1.89 V). With the coils at a Q of 16 the skirt above the band rises, and S21 from 5.8 to 20 GHz stands 0.50 dB above the band's greatest at ss, low resistors and MIM, 85 C and 1.71 V, which is open.

## Power-down

Drive en low to put the amplifier in power-down between exchanges, and high to run it. You can leave en open only where nothing but the core's own pin loads it: the startup bench, which gives the bias settling above, leaves en open with nothing on the pin. A pad or any added capacitance charges too slowly through the weak pull-up for the bias to settle in time after power-up, so drive en high or tie it to vdd there. With en low the beta multiplier stops, every bias line goes to its off rail, the vb2 divider's foot and the start-up pull-up are opened, the detector is off and atest is high impedance, whatever the level on test. The switches sit on bias lines only, so the RF figures above hold with en high. After en rises, the supply current settles within 5% of its final value in under a microsecond.

| Quantity | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Supply current with en low, test low or high (uA) | at most 1 at tt, 10 at every corner | 0.33 | 0.26 | 0.37 | 0.33 | 0.56 |
| Wake, from en rising until the supply current holds within 5% (us) | at most 1 | 0.54 | 0.62 | 0.63 | 0.42 | 0.43 |
| Settled current after a second wake over that after the first | 0.99 to 1.01 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| atest with en low and test high (mV) | at most 10 | 1.6 | 1.5 | 1.5 | 1.6 | 1.6 |
| Current from en's pull-up into a pin held at 0 V (uA) | at most 0.2 | 0.13 | 0.10 | 0.10 | 0.19 | 0.18 |

The figures come from the extracted core, `signoff sim signoff/saruwb.toml powerdown pullup --corner C`. The powerdown bench holds the supply, drops en, raises it, and then drops and raises it again with test raised during one power-down. The power-down current is the pull-up on en plus leakage.

## Model

saruwb/model.py is a small-signal model of the amplifier in scikit-rf. Each RF transistor (M1, M1c, M2, M3, M4) is a hybrid-pi with gm, gmbs, gds, Cgs, Cgd, Cgb, Cdb and Csb, and its drain current noise, all taken from an operating point of the schematic core at the corner being run. The coils follow ip/coil.spice, the MIMs and resistors are read from the same operating point, and the wiring capacitance of each RF net is read from the extracted netlist. The detector's input (Cdet and its gate devices with test low) loads rfout. Bench model in signoff/saruwb.toml runs it at every corner, compares its S21 at 4 GHz with an S-parameter run of the extracted circuit, and row model_s21 holds the difference to 1 dB.

| Figure at 4 GHz | | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| S21 (dB) | model | 19.06 | 18.13 | 17.69 | 21.00 | 17.68 |
| | transistors | 18.71 | 17.78 | 17.34 | 20.57 | 17.31 |
| S21 difference, row model_s21 (dB) | | 0.35 | 0.36 | 0.35 | 0.43 | 0.37 |
| S11 (dB) | model | -18.03 | -19.31 | -19.39 | -15.11 | -17.70 |
| | transistors | -17.81 | -18.85 | -19.02 | -15.07 | -17.43 |
| S22 (dB) | model | -13.18 | -13.30 | -13.25 | -11.16 | -12.88 |
| | transistors | -13.58 | -13.67 | -13.58 | -11.69 | -13.31 |
| Noise figure (dB) | model | 2.78 | 2.41 | 3.38 | 2.17 | 3.39 |
| | transistors | 2.82 | 2.45 | 3.43 | 2.21 | 3.45 |

The model's figures are from `signoff sim signoff/saruwb.toml model --corner C`, the transistors' S-parameters from its own run of bench/sparam.sp on the extracted circuit (the same values as build/views), and the transistors' noise figure from the noise bench on the extracted core. The model reads S21 0.35 to 0.43 dB high at every corner. It carries the damping resistor across L1 and no Cex, as the core does. You can run it on the schematic at tt, with no wiring of the drawn core, by `python -m saruwb.model check --s21-min 9`, which prints its S21 at 4 GHz and fails below the floor given.

## Production test

The test screens the gain at 4 GHz. Run it at 27 C and 1.80 V, with rfin driven from a 50 ohm source and rfout loaded by 50 ohm.

1. Drive en high, power the part and wait for the bias to settle (it settles no later than 2 us after the end of a 10 us supply ramp, see bias settling above).
2. Raise TEST. Wait at least 10 us, then read atest with no tone. This is the no-tone level.
3. Apply a 4 GHz tone of -30 dBm available power. Wait at least 1 us, then read atest again.
4. The part passes when atest has risen by at least 9.28 mV from the no-tone level.

In simulation atest settles within 0.1 mV of each level in at most 82 ns after a tone step, and within 0.1 mV in at most 0.26 us after TEST rises, at every corner of the pass-window run. The waits above leave a wide margin either way. The no-tone level itself is 146 to 152 mV, which is why the test reads the rise rather than the level. At -30 dBm every corner is still linear, with its gain within 0.48 dB of its gain at -45 dBm, while at -20 dBm the gain has fallen by 4.1 to 5.2 dB, because the buffer clips.

### Pass window

The window is derived from the extracted core at 27 C and 1.80 V by `make pass-window`, which writes doc/pass_window.md with every figure. It covers the five process corners (tt, ss, ff, sf, fs), each with typical, high and low resistors and MIM. The corner and mismatch runs were made on the working tree of commit 359e612 and the low-gain run on commit b4234ce, whose circuit files differ from it only in comments, so the page names b4234ce.

The detector on rfout sees the output power, so a part whose gain at 4 GHz is exactly 9 dB gives, at the -30 dBm tone, the rise that the same corner gives at -21 dBm out. That rise is read off each corner's rise at six tone levels (-45 to -20 dBm). It is 7.42 mV (sf_low_rc) to 8.30 mV (ss_high_rc). Detector mismatch spreads it by a sigma of 3.70% (20 fixed-seed samples at tt), and the window allows 3 sigma of that, a factor of 1.117. The lower limit is the greatest rise of a 9 dB part times that factor, 8.30 x 1.117 = 9.28 mV. There is no upper limit, because a higher gain is no fault.

| Check | Figure | Result |
|---|---|---|
| Least rise of a good part at -30 dBm, detector 3 sigma weak | 49.18 mV (ff_high_rc, 17.09 dB of gain) | passes 9.28 mV |
| Least rise of a good part at tt under mismatch (20 samples) | 53.26 mV | passes |
| Low-gain copy (tests/faults/low_gain.patch, Lg2 at 17.9 nH), gain at -30 dBm at ss_high_rc | 8.02 dB | |
| Its rise, and with a detector 3 sigma strong | 6.40 mV, 7.15 mV | fails 9.28 mV |

Note that the rule reads a 9 dB part's rise high. At ss_high_rc the low-gain copy rises 6.40 mV at -21.98 dBm out, where the rule would read 6.67 mV from the good part's tones. The limit therefore errs high, so parts near 9 dB fail sooner rather than parts below it passing (doc/design_notes.md, Detector rise not set by the output power alone). The window screens the gain at 4 GHz only, so a part whose gain falls below 9 dB only at a band edge is not caught by this test.

![atest rise against tone level with the pass window](detector.png)

## Layout

![saruwb_core as drawn](layout.png)

The drawn core is 425 x 164 um. The pins lg1, s1, d1, s2, cs1, g2 and ld are on the bottom edge in the order of the coils, rfout, test, atest and en on the right edge, and vdd and vss on the left. signoff/core.toml holds it to zero DRC errors in the PDK's KLayout deck and Magic's rules, an LVS match and capacitance extraction.

`make lef` writes the core's LEF abstract, build/lef/saruwb_core.lef, from the GDS with Magic's LEF writer, with its 13 pins taken from the layout's labels. signoff/core.toml lists it as the cell's LEF, so the sign-off judges it against the layout. Like the GDS, it is built from source and never committed.

## What is not met

signoff/pending lists every open item, and CI prints it.

| Item | Figure | Limit |
|---|---|---|
| Gain flatness, stretch | 2.67 to 4.31 dB | at most 2 dB |
| IIP3 at tt, stretch | -17.0 dBm | at least -10 dBm |
| S21 from 5.8 to 20 GHz less the band's greatest, every coil at a Q of 16 (row of the project's own at the crossings) | 0.50 dB | at most 0 dB |

Flatness was taken to a decision in three recorded attempts and a search (doc/design_notes.md, "Gain peaked outside the band, and the noise figure at the hot fast crossing"). The damping across L1 that flattens the band costs S11 at 3 GHz and noise at 5 GHz, and the noise figure and S11 hold their margins at the crossings first. Every row of the specification holds at the 36 crossings of process, resistors and MIM, supply and temperature and at the coils' tolerances, with the coils at their stated Q of 8 (doc/crossings.md), with the noise figure's 0.3 dB and S11's 0.5 dB aims met.
