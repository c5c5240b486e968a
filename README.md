# saruwb

saruwb is a 3.0 to 5.0 GHz current-reuse low-noise amplifier for the receive front end of UWB ranging radios on SKY130. One supply current flows through a cascoded, inductively degenerated input stage and a second common-source stage stacked above it, a source follower drives the 50 ohm output, and a square-law detector on the output gives a production tester a DC voltage on the atest pin that rises with the gain. Pulling the en pin low puts the amplifier in power-down between a radio's exchanges. Every transistor is nfet_01v8 or pfet_01v8 at 1.8 V, the resistors are res_high_po and the capacitors MIM (cap_mim_m3_1). The five coils are lumped models with a series Q of 8 at 4 GHz and sit outside the drawn core.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is the user guide: ports, operating conditions, the coils you supply, the results at every corner, the scikit-rf model and the production test with its pass window.

## Block diagram

```
                                     vdd
                                      |
                                      Ld 1.27 nH
                                      |
                                      Rd 20 ohm
                                      |
                                      d2 ----------- M3 ---+--- Cout 10 pF --- rfout
                                      |                    |
       Lg2 4.84 nH --- g2 ---------- M2 (body on s2)       M4 2.9 mA
        |                             |
       Cs1 1.2 pF                     s2 --- Cbyp 10 pF --- vss
        |                             |
        |                             L1 6.33 nH
        |                             |
        +---------------------------- d1
                                      |
                                     M1c (gate at vb1c, bypassed)
                                      |
 rfin --- Lg1 2.63 nH --- Cin 3 pF --- g1 --- M1 375 um (Cex 105 fF from g1 to s1)
                                      |
                                      s1 --- Ls1 0.70 nH --- vss

 rfout --- Cdet --- detector nfet --- pfet mirror x18 --- load and RC filter --- transmission gate --- atest
 test (weak pull-down) --- two inverters --- detector enable and gate drives
 bias: beta multiplier with start-up, cascoded M1 replica (vb1, vb1c), vdd divider (vb2), M4 replica (vb3), detector current (ibd)
 en (weak pull-up) --- two inverters --- asleep, awake: bias lines to their off rails, divider foot and start-up pull-up open, detector off
```

## Results

Every figure below comes from the extracted core (the layout drawn by layout/saruwb_core.py, extracted with capacitance by the sign-off) with the coils and pin leads of ip/saruwb.spice, from `signoff sim signoff/saruwb.toml BENCH --corner C` (and `signoff/core.toml` for the headroom bench), the same runs that `signoff run` judges in CI. The figures are those of the `.ci/run` of commit 7fd6768 on a fresh clone, whose `signoff run signoff/saruwb.toml` and `signoff run signoff/core.toml` ended SIGNOFF PASS. The mismatch rows use 30 fixed seeds at tt (20 for the detector slope).

| Quantity | Bench | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| S21, least from 3.0 to 5.0 GHz (dB) | sparam | at least 9 | 14.78 | 13.80 | 13.49 | 16.77 | 13.53 |
| Noise figure, greatest in band (dB) | noise | at most 5.5 | 3.92 | 3.61 | 4.89 | 2.89 | 4.55 |
| S11, greatest in band (dB) | sparam | at most -7 | -8.55 | -8.52 | -9.72 | -8.66 | -9.69 |
| S22, greatest in band (dB) | sparam | at most -10 | -12.30 | -12.27 | -12.18 | -11.03 | -12.19 |
| Rollett K, least from 0.1 to 20 GHz | sparam | above 1 | 8.74 | 10.14 | 14.13 | 10.03 | 18.71 |
| abs(delta), greatest from 0.1 to 20 GHz | sparam | below 1 | 0.832 | 0.795 | 0.790 | 0.881 | 0.863 |
| Bias settling, from the end of a 10 us ramp (us) | startup | at most 2 | -0.94 | -0.47 | -0.77 | -0.75 | -0.89 |
| Supply current, test low (mA) | startup | at most 10 at tt | 8.81 | 6.50 | 8.79 | 8.60 | 11.32 |
| Transducer gain at 4 GHz, -30 dBm, after power-up (dB) | main | at least 9 | 14.98 | 13.88 | 13.49 | 16.77 | 13.86 |
| Detector slope, least step, -30 to -20 dBm (mV/dB) | detector | at least 0.05 | 8.00 | 6.83 | 5.26 | 12.86 | 5.45 |
| S21 shift with test raised (dB) | detload | below 0.5 | 0.037 | 0.039 | 0.046 | 0.023 | 0.035 |
| Bias-line ring ratio after a supply kick (0.1 is the bound of a line that settles without three lobes) | biaskick | at most 0.23 at tt, ss_cold, ff_cold | 0.1 | 0.1 | | 0.1 |  |
| Stack headroom, Vds less Vdsat of M1 and M1c (V) | headroom | at least 0.05 | 0.144 | 0.113 | 0.064 | 0.169 | 0.157 |
| vdd less M2's gate bias (V) | sparam | at least 0.1 | 0.138 | 0.131 | 0.130 | 0.145 | 0.144 |
| Gain flatness in band, stretch (dB) | sparam | at most 2 | 5.38 | 5.90 | 4.39 | 4.38 | 4.37 |
| IIP3 at 4 GHz, stretch (dBm) | iip3 | at least -10 at tt | -15.7 | | | |  |
| Model S21 at 4 GHz less the transistors' (dB) | model | at most 1 | 0.35 | 0.36 | 0.36 | 0.42 | 0.37 |

| Mismatch row at tt | Bench | Limit | Least | Greatest |
|---|---|---|---|---|
| Supply current (mA), 30 samples | startup | at most 10 | 8.18 | 9.36 |
| Supply current, mean plus three sigma (mA), 30 samples | startup | at most 10 | | 9.71 |
| S21 (dB), 30 samples | sparam | at least 9 | 14.21 | 15.22 |
| S11 (dB), 30 samples | sparam | at most -7 | -8.66 | -8.45 |
| Noise figure (dB), 30 samples | noise | at most 5.5 | 3.80 | 4.06 |
| Detector slope (mV/dB), 20 samples | detector | at least 3 | 6.71 | 9.15 |

| Power-down at each corner | Bench | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Supply current with en low (uA) | powerdown | at most 1 at tt, 10 at every corner | 0.30 | 0.25 | 0.35 | 0.32 | 0.54 |
| Wake, en rising to current within 5% (us) | powerdown | at most 1 | 0.54 | 0.62 | 0.64 | 0.42 | 0.44 |
| Current after the second wake over the first | powerdown | 0.99 to 1.01 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| en pull-up into 0 V (uA) | pullup | at most 0.2 | 0.13 | 0.10 | 0.10 | 0.19 | 0.18 |

The crossings (signoff/crossings.toml, doc/crossings.md) hold the specification's rows at every process with each resistor and MIM corner, at both supply ends and both temperature ends, and at the coils off their values. In the CI run of commit 7fd6768 every row holds at every crossing, SIGNOFF PASS, with these least margins:

| Row at the crossings | Limit | Least margin | Where |
|---|---|---|---|
| S21 | at least 9 dB | 2.21 dB | ff, high resistors and MIM, 85 C, 1.71 V |
| Noise figure | at most 5.5 dB | 0.09 dB | ff, high resistors and MIM, 85 C, 1.71 V |
| S11 | at most -7 dB | 0.63 dB | ss, low resistors and MIM, -40 C, 1.89 V |
| S22 | at most -10 dB | 1.03 dB | ff, low resistors and MIM, -40 C, 1.89 V |
| Rollett K | at least 1 | 0.61 | ss, low resistors and MIM, -40 C, 1.89 V |
| abs(delta) | at most 1 | 0.12 | ff, low resistors and MIM, -40 C, 1.89 V |

The design aims for 0.3 dB of noise figure margin and 0.5 dB of S11 margin at every crossing. The S11 aim is met, and the noise aim is missed at ff with high resistors and MIM at 85 C (5.41 dB at 1.71 V, 5.21 dB at 1.89 V), with the attempts in doc/design_notes.md.

The mismatch figures come from the extracted core too (`signoff sim signoff/saruwb.toml BENCH --corner tt --samples 30`). The supply current's mean plus three sigma over those 30 samples is held by row idd_3sigma. The extracted core spreads a little wider than the schematic, because the kit scales an nfet's mismatch with the width of each instance and Magic extracts one instance a finger; `make mirror-mismatch` runs the replica mirrors as drawn and as one instance each (doc/design_notes.md, Supply current spread on the extracted core). The flatness and IIP3 stretch rows are missed, and signoff/pending lists them, which CI prints. The model row compares the scikit-rf model (saruwb/model.py) with an S-parameter run of the extracted circuit at each corner. The production test's pass window comes from `make pass-window` and is given in the datasheet. It was derived on the circuit of commit ba30c45, before the power-down pin, the replica gate pmirror, the weak-inversion reference and the detector's mirror gain of 18 were added, and it has not been derived again on the present circuit. doc/design_notes.md keeps the failures met on the way and the attempts at each hard row, and doc/design_review.rst the review findings with the runs that cover them.

## Getting started

The project needs, on the machine: ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), Magic and Netgen for the sign-off's DRC, LVS and extraction, Python 3 with venv, make, and `signoff`, the sign-off tool that judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole circuit's benches at the typical corner, with their figures printed:

    make main

The benches run side by side, one a core (set JOBS to use fewer), so the job takes about as long as its longest bench, the detector's.

Run the tests (the measurement code's pytest cases, then `make gds` and `signoff run` on signoff/saruwb.toml, signoff/core.toml and signoff/crossings.toml, with every corner, the mismatch samples and the planted faults):

    make test

Both commands create the Python environment in `.venv` from `requirements.txt` on first use. `.ci/run` installs the Debian packages and runs `make test`.

To run one bench at one corner, set up the environment and put it first on PATH, because each bench's measurement runs with the first `python3` on PATH and needs scikit-rf:

    make setup
    PATH=$PWD/.venv/bin:$PATH signoff sim signoff/saruwb.toml sparam --corner ss_hot --out build/sim/sparam

`make gds` draws the core into build/gds/saruwb_core.gds, `make lef` writes its LEF abstract into build/lef/saruwb_core.lef, `make layout-png` renders doc/layout.png, and `make crossings` runs the crossings and rewrites doc/crossings.md. `make pass-window` runs the production test on the extracted core at 27 C and 1.80 V at fifteen process, resistor and MIM corners, with mismatch and on a low-gain copy, and rewrites doc/pass_window.md (about 30 minutes on 8 cores). `make mirror-mismatch` runs bench/mirror_mismatch.sp over 300 seeds (SEEDS sets the count), the replica mirrors and M1's replica as drawn and as one instance each, and prints each figure's spread. `make detector-reference` runs the sign-off's detector, main, biaskick and iip3 benches beside their copies as they stood at commit 4d0e0e3 (bench/reference/), and the detector bench against a tight reference with a fixed 2.5 ps step at tt, ss_hot, the least mismatch sample and the least crossing, and rewrites doc/detector_reference.md (about an hour on 8 cores). `make views` writes Touchstone files of the extracted circuit at each corner into build/views, and `make plots` redraws the datasheet's plots from those, the noise bench and the pass-window run.

## Ports and coils

The ports, the operating conditions and the five coils that you supply (value, Q at 4 GHz, port capacitance and tolerance) are given in the datasheet, doc/datasheet.md.

## Layout

layout/saruwb_core.py draws the core with klayout.db from the kit's layers: both stacked stages, the buffer, the bias and the detector with its gates and inverters. The RF path runs along the bottom edge from Cin to rfout, with M1, Cex, M1c and M1's replica in one guard ring, and M2 in its own p-well over deep n-well. The bias and the detector sit above, each in its own ring, with the matching that the architecture's Layout table asks for. The pins lg1, s1, d1, s2, cs1, g2 and ld are on the bottom edge in the order of the coils, rfout, test, atest and en on the right edge, and vdd and vss on the left. The GDS is built from source and never committed, and so is the LEF abstract that `make lef` writes from it with Magic (build/lef/saruwb_core.lef, pins from the layout's labels), which signoff/core.toml judges.

![saruwb_core as drawn](doc/layout.png)

signoff/core.toml judges the drawn core: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, capacitance extraction, and the stack-headroom row at all five corners. The planted missing via (tests/faults/missing_via.patch) must fail LVS, and the planted start-up fault (tests/faults/startup_gate.patch, schematic and layout) must fail bias_settle. The planted interstage slip (tests/faults/interstage_slip.patch, Lg2 typed as 48.4n in ip/saruwb.spice) must fail row s21, and in a second entry must bring the model's S21 at 4 GHz below 9 dB (`python -m saruwb.model check --s21-min 9`, which passes on a clean copy).

## Benches

Every bench is a plain ngspice deck in bench/ that includes ip/saruwb.spice, drives rfin from 50 ohm and loads rfout with 50 ohm and atest with the tester's 10 pF and 1 Mohm. The measurement code (saruwb/measure.py) runs after each deck and prints its figures. Each bench withholds its figures when the supply current is outside half to twice the value expected at its corner. Benches read only node voltages of nets at the core's top level, because the extracted netlist renumbers devices.

| Bench | Analysis | Figures | Runs in `make test` | Time a run, mean (greatest) |
|---|---|---|---|---|
| sparam | .sp from 0.1 to 20 GHz, test low | s21_min_db, s11_max_db, s22_max_db, k_min, delta_max, flatness_db, vb2_headroom_v | 103 | 1.7 s (2.8 s) |
| noise | .noise from 3 to 5 GHz | nf_max_db | 103 | 1.5 s (2.0 s) |
| startup | transient, 10 us supply ramp | settle_us, idd_ma, kick_v | 71 | 4.9 s (7.4 s) |
| biaskick | transient from the operating point, 50 mV supply step with a 0.5 ns edge | ring_ratio_max | 3 | 31 s (32 s) |
| main | transient, 1 us ramp, input kick, then a -30 dBm tone at 4 GHz | gain_db (withheld unless g2, s2 and rfout ring down) | 5 | 38 s (41 s) |
| detector | transient from the operating point, test high, six tone levels of 40 ns, each extrapolated from its settling | slope_min_mv_per_db | 31 | 71 s (87 s) |
| detload | .sp with test low and high | s21_shift_db | 41 | 2.1 s (3.2 s) |
| iip3 | two-tone transient from the operating point, 3.95 and 4.05 GHz, -35 dBm each | iip3_dbm | 1 | 24 s |
| powerdown | transient with the supply settled: en low, high, low with TEST raised, high | pd_ua, pd_test_ua, atest_off_mv, wake_us, settled_ratio | 5 | 12 s (13 s) |
| pullup | operating point with en held at 0 V | en_pullup_ua | 5 | 1.1 s (1.3 s) |
| headroom | operating point of the core alone, coils as their DC loss, with probe transistors | stack_headroom_v | 5 | 1.6 s (1.9 s) |
| model | command: operating point and drain noise of the schematic core, scikit-rf model, .sp of the extracted circuit | s21_error_db, model_s21_db, model_s11_db, model_s22_db, model_nf_db | 5 | 2.4 s (2.7 s) |
| production | transient from the operating point, test high, no tone then -40 to -20 dBm (bench/passwindow.toml, `make pass-window` only) | rise_mv_N, gain_db_N, floor_rise_mv | | not run on this circuit |
| enable | transient, TEST rising, no tone (bench/passwindow.toml, `make pass-window` only) | enable_settle_us, no_tone_mv | | not run on this circuit |

The times are those of each simulation with its post in the closing `.ci/run` below, taken from the file times of its run folders, with eight runs at once on an 8-core machine, on the extracted core. Runs of the planted faults are not counted. The detector bench serves as the machine's speed reference: 71 s a run on that machine, where its earlier form took 1,262 s a run on a machine about 3.8 times slower. doc/detector_reference.md gives each cheaper transient bench beside its earlier form, run side by side, and the detector bench against a tight reference.

`.ci/run` on a fresh clone of commit 7fd6768 with an empty HOME took 548 s (9.1 minutes) of wall time on 8 cores and 53.1 core-minutes of user and system time (51.0 and 2.1), with the package installs, the Python environment, 249 pytest cases, `make gds`, `make lef` and the three sign-off runs. Its `make test` is all of that but the package installs, so it stays within 20 minutes and 90 core-minutes. signoff/saruwb.toml ended SIGNOFF PASS (its rows took 317 s, its four faults 26 s), signoff/core.toml SIGNOFF PASS (42 s in all) and signoff/crossings.toml SIGNOFF PASS (129 s). No run took more than 87 s (the detector bench at ff_hot). At that load, a machine four times slower a core would need about 37 minutes on 8 cores, and one as fast as this on 2 cores about 27 minutes. A tight reference run of `make detector-reference` shared the machine during the first half of that CI run, so its times err long.
