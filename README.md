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

 rfout --- Cdet --- detector nfet --- pfet mirror x6 --- load and RC filter --- transmission gate --- atest
 test (weak pull-down) --- two inverters --- detector enable and gate drives
 bias: beta multiplier with start-up, cascoded M1 replica (vb1, vb1c), vdd divider (vb2), M4 replica (vb3), detector current (ibd)
 en (weak pull-up) --- two inverters --- asleep, awake: bias lines to their off rails, divider foot and start-up pull-up open, detector off
```

## Results

Every figure below comes from the extracted core (the layout drawn by layout/saruwb_core.py, extracted with capacitance by the sign-off) with the coils and pin leads of ip/saruwb.spice, from `signoff sim signoff/saruwb.toml BENCH --corner C` (and `signoff/core.toml` for the headroom bench), the same runs that `signoff run` judges in CI. The mismatch rows use 30 fixed seeds at tt (20 for the detector slope).

| Quantity | Bench | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| S21, least from 3.0 to 5.0 GHz (dB) | sparam | at least 9 | 14.86 | 12.98 | 13.35 | 16.74 | 14.28 |
| Noise figure, greatest in band (dB) | noise | at most 5.5 | 3.90 | 3.80 | 4.93 | 2.90 | 4.30 |
| S11, greatest in band (dB) | sparam | at most -7 | -8.57 | -8.50 | -9.58 | -8.65 | -10.48 |
| S22, greatest in band (dB) | sparam | at most -10 | -12.42 | -12.34 | -12.29 | -11.12 | -12.16 |
| Rollett K, least from 0.1 to 20 GHz | sparam | above 1 | 8.64 | 10.16 | 14.28 | 9.99 | 19.62 |
| abs(delta), greatest from 0.1 to 20 GHz | sparam | below 1 | 0.832 | 0.790 | 0.789 | 0.881 | 0.867 |
| Bias settling, from the end of a 10 us ramp (us) | startup | at most 2 | -1.03 | -0.74 | -0.81 | -1.04 | -0.91 |
| Supply current, test low (mA) | startup | at most 10 at tt | 8.87 | 5.91 | 8.62 | 8.52 | 12.96 |
| Transducer gain at 4 GHz, -30 dBm, after power-up (dB) | main | at least 9 | 15.18 | 13.77 | 13.40 | 16.88 | 14.40 |
| Detector slope, least step, -30 to -20 dBm (mV/dB) | detector | at least 0.05 | 8.37 | 5.34 | 5.23 | 12.84 | 7.11 |
| S21 shift with test raised (dB) | detload | below 0.5 | 0.038 | 0.040 | 0.047 | 0.024 | 0.036 |
| Bias-line ring ratio after a supply kick | biaskick | at most 0.23 at tt, ss_cold, ff_cold | 0 | 0 | 0 | 0 | 0 |
| Stack headroom, Vds less Vdsat of M1 and M1c (V) | headroom | at least 0.05 | 0.146 | 0.096 | 0.074 | 0.167 | 0.102 |
| vdd less M2's gate bias (V) | sparam | at least 0.1 | 0.138 | 0.132 | 0.132 | 0.145 | 0.145 |
| Gain flatness in band, stretch (dB) | sparam | at most 2 | 5.35 | 6.06 | 4.61 | 4.39 | 3.81 |
| IIP3 at 4 GHz, stretch (dBm) | iip3 | at least -10 at tt | -15.6 | | | | |
| Model S21 at 4 GHz less the transistors' (dB) | model | at most 1 | 0.35 | 0.35 | 0.36 | 0.41 | 0.39 |

| Mismatch row at tt | Bench | Limit | Least | Greatest |
|---|---|---|---|---|
| Supply current (mA), 30 samples | startup | at most 10 | 8.25 | 9.95 |
| S21 (dB), 30 samples | sparam | at least 9 | 14.19 | 15.58 |
| S11 (dB), 30 samples | sparam | at most -7 | -8.78 | -8.45 |
| Noise figure (dB), 30 samples | noise | at most 5.5 | 3.73 | 4.08 |
| Detector slope (mV/dB), 20 samples | detector | at least 3 | 7.14 | 9.94 |

The mismatch figures come from the extracted core too (`signoff sim signoff/saruwb.toml BENCH --corner tt --samples 30`). The supply current holds its limit in every sample but only by 0.05 mA in the worst one, and its spread on the extracted core (sigma 0.43 mA) is wider than on the schematic (0.27 mA), which is not yet explained. The flatness and IIP3 stretch rows are missed. One crossing misses a row: S11 is -5.54 dB with slow transistors, low resistors and capacitors at 85 C (doc/crossings.md). signoff/pending lists these, and CI prints that list. The model row compares the scikit-rf model (saruwb/model.py) with an S-parameter run of the extracted circuit at each corner. The production test's pass window comes from `make pass-window` and is given in the datasheet. doc/design_notes.md keeps the failures met on the way and the attempts at each hard row, and doc/design_review.rst the review findings with the runs that cover them.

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

`make gds` draws the core into build/gds/saruwb_core.gds, `make lef` writes its LEF abstract into build/lef/saruwb_core.lef, `make layout-png` renders doc/layout.png, and `make crossings` runs the crossings and rewrites doc/crossings.md. `make pass-window` runs the production test on the extracted core at 27 C and 1.80 V at fifteen process, resistor and MIM corners, with mismatch and on a low-gain copy, and rewrites doc/pass_window.md (about 30 minutes on 8 cores). `make views` writes Touchstone files of the extracted circuit at each corner into build/views, and `make plots` redraws the datasheet's plots from those, the noise bench and the pass-window run.

## Ports and coils

The ports, the operating conditions and the five coils that you supply (value, Q at 4 GHz, port capacitance and tolerance) are given in the datasheet, doc/datasheet.md.

## Layout

layout/saruwb_core.py draws the core with klayout.db from the kit's layers: both stacked stages, the buffer, the bias and the detector with its gates and inverters. The RF path runs along the bottom edge from Cin to rfout, with M1, Cex, M1c and M1's replica in one guard ring, and M2 in its own p-well over deep n-well. The bias and the detector sit above, each in its own ring, with the matching that the architecture's Layout table asks for. The pins lg1, s1, d1, s2, cs1, g2 and ld are on the bottom edge in the order of the coils, rfout, test, atest and en on the right edge, and vdd and vss on the left. The GDS is built from source and never committed, and so is the LEF abstract that `make lef` writes from it with Magic (build/lef/saruwb_core.lef, pins from the layout's labels), which signoff/core.toml judges.

![saruwb_core as drawn](doc/layout.png)

signoff/core.toml judges the drawn core: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, capacitance extraction, and the stack-headroom row at all five corners. The planted missing via (tests/faults/missing_via.patch) must fail LVS, and the planted start-up fault (tests/faults/startup_gate.patch, schematic and layout) must fail bias_settle. The planted interstage slip (tests/faults/interstage_slip.patch, Lg2 typed as 48.4n in ip/saruwb.spice) must fail row s21, and in a second entry must bring the model's S21 at 4 GHz below 9 dB (`python -m saruwb.model check --s21-min 9`, which passes on a clean copy).

## Benches

Every bench is a plain ngspice deck in bench/ that includes ip/saruwb.spice, drives rfin from 50 ohm and loads rfout with 50 ohm and atest with the tester's 10 pF and 1 Mohm. The measurement code (saruwb/measure.py) runs after each deck and prints its figures. Each bench withholds its figures when the supply current is outside half to twice the value expected at its corner. Benches read only node voltages of nets at the core's top level, because the extracted netlist renumbers devices.

| Bench | Analysis | Figures | Time at tt |
|---|---|---|---|
| sparam | .sp from 0.1 to 20 GHz, test low | s21_min_db, s11_max_db, s22_max_db, k_min, delta_max, flatness_db, vb2_headroom_v | 6 s |
| noise | .noise from 3 to 5 GHz | nf_max_db | 6 s |
| startup | transient, 10 us supply ramp | settle_us, idd_ma, kick_v | 9 s |
| biaskick | transient from the operating point, 50 mV supply step with a 0.5 ns edge | ring_ratio_max | 41 s |
| main | transient, 1 us ramp, input kick, then a -30 dBm tone at 4 GHz | gain_db (withheld unless g2, s2 and rfout ring down) | 110 s |
| detector | transient from the operating point, test high, six tone levels | slope_min_mv_per_db | 331 s |
| detload | .sp with test low and high | s21_shift_db | 6 s |
| iip3 | two-tone transient from the operating point, 3.95 and 4.05 GHz, -35 dBm each | iip3_dbm | 58 s |
| headroom | operating point of the core alone, coils as their DC loss, with probe transistors | stack_headroom_v | 6 s |
| model | command: operating point and drain noise of the schematic core, scikit-rf model, .sp of the extracted circuit | s21_error_db, model_s21_db, model_s11_db, model_s22_db, model_nf_db | 5 s |
| production | transient from the operating point, test high, no tone then -40 to -20 dBm (bench/passwindow.toml, `make pass-window` only) | rise_mv_N, gain_db_N, floor_rise_mv | 351 s |
| enable | transient, TEST rising, no tone (bench/passwindow.toml, `make pass-window` only) | enable_settle_us, no_tone_mv | 5 s |

Times are the wall time of `signoff sim` for one run on the extracted core, measured with eight runs at once on an 8-core machine. The extracted core holds about 280 transistors, one a drawn finger, against about 100 instances in the schematic, so the transient benches run several times slower than on the schematic.

`.ci/run` on a fresh clone of commit 3ebf30f with an empty HOME took 1918 s (32 minutes) on 8 cores, with the package installs, the Python environment, 213 pytest cases, `make gds` and the three sign-off runs, which is above the 30-minute aim (an earlier run of the same benches on commit ba30c45 took 28 minutes). signoff/saruwb.toml ended SIGNOFF PASS (its rows took 23 minutes, its three faults 33 s), signoff/core.toml SIGNOFF PASS, and signoff/crossings.toml SIGNOFF OPEN with its one listed miss (7 minutes). Most of that is the detector bench, which runs 31 times (five corners, 20 mismatch samples and six crossings) at about 5 minutes each on the extracted core, so on a 2-core machine CI would take well over an hour.
