# saruwb

saruwb is a 3.0 to 5.0 GHz current-reuse low-noise amplifier for the receive front end of UWB ranging radios on SKY130. One supply current flows through a cascoded, inductively degenerated input stage and a second common-source stage stacked above it, a source follower drives the 50 ohm output, and a square-law detector on the output gives a production tester a DC voltage on the atest pin that rises with the gain. Pulling the en pin low puts the amplifier in power-down between a radio's exchanges. Every transistor is nfet_01v8 or pfet_01v8 at 1.8 V, the resistors are res_high_po and the capacitors MIM (cap_mim_m3_1). The five coils are lumped models with a series Q of 8 at 4 GHz and sit outside the drawn core.

The datasheet, [doc/datasheet.md](doc/datasheet.md), is the user guide: ports, operating conditions, the coils you supply, the results at every corner, the scikit-rf model and the production test with its pass window.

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

## Results

Every figure below comes from the extracted core (the layout drawn by layout/saruwb_core.py, extracted with capacitance by the sign-off) with the coils and pin leads of ip/saruwb.spice, from `signoff sim signoff/saruwb.toml BENCH --corner C` (and `signoff/core.toml` for the headroom bench), the same runs that `signoff run` judges in CI. The figures are those of `signoff run signoff/saruwb.toml` and `signoff run signoff/core.toml` on the circuit of commit 359e612, where every row passed, and the closing `.ci/run` below ran the same circuit and repeated them. The mismatch rows use 30 fixed seeds at tt (20 for the detector slope). They hold under the datasheet's operating conditions: the source at rfin and the load at rfout return to vss with no shared lead (every bench ties both ports and vss to one ideal node and holds vdd ideal), every coil has its stated Q of 8, and en is driven high, or left open only with nothing but the core's own pin on it.

| Quantity | Bench | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| S21, least from 3.0 to 5.0 GHz (dB) | sparam | at least 9 | 17.92 | 17.03 | 16.93 | 19.26 | 16.10 |
| Noise figure, greatest in band (dB) | noise | at most 5.5 | 3.90 | 3.46 | 4.67 | 3.07 | 4.68 |
| S11, greatest in band (dB) | sparam | at most -7 | -8.45 | -8.34 | -9.30 | -8.27 | -8.34 |
| S22, greatest in band (dB) | sparam | at most -10 | -12.79 | -12.76 | -12.67 | -11.40 | -12.59 |
| Rollett K, least from 0.1 to 20 GHz | sparam | above 1 | 89.6 | 93.4 | 58.0 | 100.9 | 105.3 |
| abs(delta), greatest from 0.1 to 20 GHz | sparam | below 1 | 0.832 | 0.795 | 0.790 | 0.881 | 0.863 |
| Greatest S21 from 0.1 to 2.5 GHz less the band's greatest (dB) | sparam | at most 0 | -3.22 | -2.80 | -2.23 | -4.13 | -3.87 |
| Greatest S21 from 5.8 to 20 GHz less the band's greatest (dB) | sparam | at most 0 | -2.17 | -1.64 | -1.13 | -3.51 | -3.30 |
| Bias settling, from the end of a 10 us ramp (us) | startup | at most 2 | -0.95 | -0.48 | -0.78 | -0.75 | -0.89 |
| Supply current, test low (mA) | startup | at most 10 at tt | 8.79 | 6.48 | 8.77 | 8.59 | 11.31 |
| Transducer gain at 4 GHz, -30 dBm, after power-up (dB) | main | at least 9 | 18.14 | 16.98 | 16.85 | 19.86 | 17.00 |
| Detector slope, least step, -30 to -20 dBm (mV/dB) | detector | at least 0.05 | 17.24 | 15.18 | 11.64 | 27.61 | 11.43 |
| S21 shift with test raised (dB) | detload | below 0.5 | 0.035 | 0.036 | 0.043 | 0.021 | 0.033 |
| Bias-line ring ratio after a supply kick (0.1 is the bound of a line that settles without three lobes) | biaskick | at most 0.23 at tt, ss_cold, ff_cold | 0.1 | 0.1 | | 0.1 |  |
| Stack headroom, Vds less Vdsat of M1 and M1c (V) | headroom | at least 0.05 | 0.145 | 0.114 | 0.083 | 0.171 | 0.161 |
| vdd less M2's gate bias (V) | sparam | at least 0.1 | 0.138 | 0.131 | 0.130 | 0.145 | 0.144 |
| Gain flatness in band, stretch (dB) | sparam | at most 2 | 3.46 | 4.31 | 3.08 | 2.78 | 2.67 |
| IIP3 at 4 GHz, stretch (dBm) | iip3 | at least -10 at tt | -17.0 | | | |  |
| Model S21 at 4 GHz less the transistors' (dB) | model | at most 1 | 0.35 | 0.36 | 0.35 | 0.43 | 0.37 |

| Mismatch row at tt | Bench | Limit | Least | Greatest |
|---|---|---|---|---|
| Supply current (mA), 30 samples | startup | at most 10 | 8.12 | 9.39 |
| Supply current, mean plus three sigma (mA), 30 samples | startup | at most 10 | | 9.76 |
| S21 (dB), 30 samples | sparam | at least 9 | 17.29 | 18.38 |
| S11 (dB), 30 samples | sparam | at most -7 | -8.52 | -8.39 |
| Noise figure (dB), 30 samples | noise | at most 5.5 | 3.79 | 4.05 |
| Detector slope (mV/dB), 20 samples | detector | at least 3 | 14.10 | 20.64 |

| Power-down at each corner | Bench | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| Supply current with en low (uA) | powerdown | at most 1 at tt, 10 at every corner | 0.33 | 0.26 | 0.37 | 0.33 | 0.56 |
| Wake, en rising to current within 5% (us) | powerdown | at most 1 | 0.54 | 0.62 | 0.63 | 0.42 | 0.43 |
| Current after the second wake over the first | powerdown | 0.99 to 1.01 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| en pull-up into 0 V (uA) | pullup | at most 0.2 | 0.13 | 0.10 | 0.10 | 0.19 | 0.18 |

The crossings (signoff/crossings.toml, doc/crossings.md) hold the specification's rows at every process with each resistor and MIM corner, at both supply ends and both temperature ends, and at the coils off their values, with rows of the project's own on the gain outside the band and on the interstage's damping, also with every coil at a Q of 16. In the sign-off run of the circuit of commit 359e612 every row of the specification holds at every crossing with the coils at their stated Q of 8, with these least margins:

| Row at the crossings | Limit | Least margin | Where |
|---|---|---|---|
| S21 | at least 9 dB | 4.90 dB | ff, high resistors and MIM, 85 C, 1.71 V |
| Noise figure | at most 5.5 dB | 0.32 dB | ff, high resistors and MIM, 85 C, 1.71 V |
| S11 | at most -7 dB | 0.63 dB | ss, low resistors and MIM, -40 C, 1.89 V |
| S22 | at most -10 dB | 1.40 dB | ff, low resistors and MIM, -40 C, 1.89 V |
| Rollett K | at least 1 | 32.7 | ss, low resistors and MIM, 85 C, 1.71 V |
| abs(delta) | at most 1 | 0.12 | ff, low resistors and MIM, -40 C, 1.89 V |
| S21 from 0.1 to 2.5 GHz less the band's greatest | at most 0 dB | 1.06 dB | ss_hot with the coils 5% high and port capacitance 20% high, 85 C, 1.71 V |
| S21 from 5.8 to 20 GHz less the band's greatest | at most 0 dB | 0.09 dB | ss, low resistors and MIM, 85 C, 1.89 V |

The design aims for 0.3 dB of noise figure margin and 0.5 dB of S11 margin at every crossing, and meets both. With every coil at a Q of 16, S21 from 5.8 to 20 GHz stands 0.50 dB above the band's greatest at ss, low resistors and MIM, 85 C and 1.71 V, and that row is open in signoff/pending. The interstage's damping rows hold: the gate loop's least series resistance is 72.8 ohm, a kick at rfin has fallen to 3e-6 of its first swing 15 ns later, and every coil self-resonates at 7.66 GHz or above with its value 5% high and its port capacitance 20% high.

The mismatch figures come from the extracted core too (`signoff sim signoff/saruwb.toml BENCH --corner tt --samples 30`). The supply current's mean plus three sigma over those 30 samples is held by row idd_3sigma. The extracted core spreads a little wider than the schematic, because the kit scales an nfet's mismatch with the width of each instance and Magic extracts one instance a finger; `make mirror-mismatch` runs the replica mirrors as drawn and as one instance each (doc/design_notes.md, Supply current spread on the extracted core). The flatness and IIP3 stretch rows are missed, and signoff/pending lists them, which CI prints, with the row of the gain above the band at a coil Q of 16. The model row compares the scikit-rf model (saruwb/model.py) with an S-parameter run of the extracted circuit at each corner. The production test's pass window comes from `make pass-window` and is given in the datasheet, and `make receiver` gives the figures that a radio team checks and no row holds (doc/receiver.md): input P1dB, the loss of gain beside a 5.8 GHz blocker with the buffer's clipping level, the group delay and its drift over temperature, and the pad capacitance that S11 tolerates. doc/design_notes.md keeps the failures met on the way and the attempts at each hard row, and doc/design_review.rst the review findings with the runs that cover them.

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

`make gds` draws the core into build/gds/saruwb_core.gds, `make lef` writes its LEF abstract into build/lef/saruwb_core.lef, `make layout-png` renders doc/layout.png, and `make crossings` runs the crossings and rewrites doc/crossings.md. `make pass-window` runs the production test on the extracted core at 27 C and 1.80 V at fifteen process, resistor and MIM corners, with mismatch and on a low-gain copy, and rewrites doc/pass_window.md (about 30 minutes on 8 cores). `make mirror-mismatch` runs bench/mirror_mismatch.sp over 300 seeds (SEEDS sets the count), the replica mirrors and M1's replica as drawn and as one instance each, and prints each figure's spread. `make detector-reference` runs the sign-off's detector, main, biaskick and iip3 benches beside their copies as they stood at commit 4d0e0e3 (bench/reference/), and the detector bench against a tight reference with a fixed 2.5 ps step at tt, ss_hot, the least mismatch sample and the least crossing, and rewrites doc/detector_reference.md (about an hour on 8 cores). `make receiver` runs the compression, clipping, blocking, group delay and pad benches of bench/receiver.toml on the extracted core at the five corners and at tt at -40 and 85 C, and rewrites doc/receiver.md. `make views` writes Touchstone files of the extracted circuit at each corner into build/views, and `make plots` redraws the datasheet's plots from those, the noise bench and the pass-window run.

## Ports and coils

The ports, the operating conditions and the five coils that you supply (value, Q at 4 GHz, port capacitance and tolerance) are given in the datasheet, doc/datasheet.md.

## Layout

layout/saruwb_core.py draws the core with klayout.db from the kit's layers: both stacked stages, the buffer, the bias and the detector with its gates and inverters. The RF path runs along the bottom edge from Cin to rfout, with M1, M1c and M1's replica in one guard ring, and M2 in its own p-well over deep n-well. The damping resistor across L1 lies beside the bottom edge between the d1 bar and the s2 strap. The bias and the detector sit above, each in its own ring, with the matching that the architecture's Layout table asks for. The pins lg1, s1, d1, s2, cs1, g2 and ld are on the bottom edge in the order of the coils, rfout, test, atest and en on the right edge, and vdd and vss on the left. The GDS is built from source and never committed, and so is the LEF abstract that `make lef` writes from it with Magic (build/lef/saruwb_core.lef, pins from the layout's labels), which signoff/core.toml judges. verilog/saruwb_core.v is the core's Verilog black box for a digital flow. en and test are inputs, every other pin is inout as on the kit's analog pads, and vdd and vss are ports only under USE_POWER_PINS. tests/test_verilog.py holds it against the .subckt line and against the LEF's pins and directions, so `make pytest` builds the LEF first.

![saruwb_core as drawn](doc/layout.png)

signoff/core.toml judges the drawn core: zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match, capacitance extraction, and the stack-headroom row at all five corners. The planted missing via (tests/faults/missing_via.patch) must fail LVS, and the planted start-up fault (tests/faults/startup_gate.patch, schematic and layout) must fail bias_settle. The planted interstage slip (tests/faults/interstage_slip.patch, Lg2 typed as 52.4n in ip/saruwb.spice) must fail row s21, and in a second entry must bring the model's S21 at 4 GHz below 9 dB (`python -m saruwb.model check --s21-min 9`, which passes on a clean copy).

## Benches

Every bench is a plain ngspice deck in bench/ that includes ip/saruwb.spice, drives rfin from 50 ohm and loads rfout with 50 ohm and atest with the tester's 10 pF and 1 Mohm. The measurement code (saruwb/measure.py) runs after each deck and prints its figures. Each bench withholds its figures when the supply current is outside half to twice the value expected at its corner. Benches read only node voltages of nets at the core's top level, because the extracted netlist renumbers devices.

| Bench | Analysis | Figures | Runs in `make test` | Time a run, mean (greatest) |
|---|---|---|---|---|
| sparam | .sp from 0.1 to 20 GHz, test low | s21_min_db, s11_max_db, s22_max_db, k_min, delta_max, flatness_db, s21_below_band_db, s21_above_band_db, vb2_headroom_v | 115 | 1.4 s (1.9 s) |
| noise | .noise from 3 to 5 GHz | nf_max_db | 103 | 1.2 s (1.6 s) |
| startup | transient, 10 us supply ramp | settle_us, idd_ma, kick_v | 71 | 3.8 s (4.7 s) |
| biaskick | transient from the operating point, 50 mV supply step with a 0.5 ns edge | ring_ratio_max | 3 | 22 s (23 s) |
| main | transient, 1 us ramp, input kick, then a -30 dBm tone at 4 GHz | gain_db (withheld unless g2, s2 and rfout ring down) | 5 | 28 s (30 s) |
| detector | transient from the operating point, test high, six tone levels of 40 ns, each extrapolated from its settling | slope_min_mv_per_db | 31 | 54 s (63 s) |
| detload | .sp with test low and high | s21_shift_db | 41 | 1.7 s (2.4 s) |
| iip3 | two-tone transient from the operating point, 3.95 and 4.05 GHz, -35 dBm each | iip3_dbm | 1 | 20 s |
| powerdown | transient with the supply settled: en low, high, low with TEST raised, high | pd_ua, pd_test_ua, atest_off_mv, wake_us, settled_ratio | 5 | 10 s (10 s) |
| pullup | operating point with en held at 0 V | en_pullup_ua | 5 | 0.8 s (0.9 s) |
| headroom | operating point of the core alone, coils as their DC loss, with probe transistors | stack_headroom_v | 5 | 1.3 s (1.4 s) |
| model | command: operating point and drain noise of the schematic core, scikit-rf model, .sp of the extracted circuit | s21_error_db, model_s21_db, model_s11_db, model_s22_db, model_nf_db | 5 | 1.8 s (2.1 s) |
| kick | transient from the operating point, a 0.2 V, 20 ps kick at rfin, 30 ns | late_ratio_max, the late swing of g2, s2 and d1 over the first | 4 | 11 s (13 s) |
| gateloop | .ac with a 0 V source in M2's gate loop, 3 to 7 GHz | re_z_min_ohm, re_z_min_ghz | 12 | 1.4 s (1.7 s) |
| coils | .ac of each coil alone, one end grounded | srf_min_ghz and each coil's self-resonance | 1 | 0.4 s |
| production | transient from the operating point, test high, no tone then -45 to -20 dBm (bench/passwindow.toml, `make pass-window` only) | rise_mv_N, gain_db_N, floor_rise_mv | | 385 s (410 s) in `make pass-window`, five at once |
| enable | transient, TEST rising, no tone (bench/passwindow.toml, `make pass-window` only) | enable_settle_us, no_tone_mv | | 3.0 s (3.8 s) in `make pass-window` |
| compression, blocking, sparam, noise, buffer | transients at 4 GHz with and without a 5.8 GHz blocker, .sp on a 10 MHz grid with a pad at rfin, .noise, and M4's operating point (bench/receiver.toml, `make receiver` only) | p1db_dbm, the blocker's loss of gain, group delay, S11 with a pad, sink_ma | | 19 s (76 s) in `make receiver`, 51 runs, three at once |

The times are those of each simulation with its post in the closing `.ci/run` below, taken from the file times of its run folders, with eight runs at once on an 8-core machine, on the extracted core. Runs of the planted faults are not counted. The detector bench serves as the machine's speed reference: 54 s a run on that machine, where the bench of commit 4d0e0e3 took 1,262 s a run on a machine about 3.8 times slower. doc/detector_reference.md gives each cheaper transient bench beside its earlier form, run side by side, and the detector bench against a tight reference.

`.ci/run` on a fresh clone of commit 6ddeaa6 beside the shared folder, with an empty HOME, took 430 s (7.2 minutes) of wall time on 8 cores and 47.0 core-minutes of user and system time (45.0 and 2.0), with the package installs, the Python environment, 338 pytest cases, `make gds`, `make lef` and the three sign-off runs. Its `make test` is all of that but the package installs, so it stays within 20 minutes and 90 core-minutes. signoff/saruwb.toml ended SIGNOFF PASS (its rows took 238 s, its four faults 19 s), signoff/core.toml SIGNOFF PASS and signoff/crossings.toml SIGNOFF OPEN (110 s), open only on row s21_above_band_coil_q16, which signoff/pending lists. No run took more than 63 s (the detector bench at ff with high resistors and MIM at -40 C). At that load, a machine four times slower a core would need about 29 minutes on 8 cores, and one as fast as this on 2 cores about 24 minutes.
