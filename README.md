# saruwb

saruwb is a 3.0 to 5.0 GHz current-reuse low-noise amplifier for the receive front end of UWB ranging radios on SKY130. One supply current flows through a cascoded, inductively degenerated input stage and a second common-source stage stacked above it, a source follower drives the 50 ohm output, and a square-law detector on the output gives a production tester a DC voltage on the atest pin that rises with the gain. Every transistor is nfet_01v8 or pfet_01v8 at 1.8 V, the resistors are res_high_po and the capacitors MIM (cap_mim_m3_1). The five coils are lumped models with a series Q of 8 at 4 GHz and sit outside the core.

## Block diagram

```
                                     vdd
                                      |
                                      Ld 1.53 nH
                                      |
                                      Rd 24 ohm
                                      |
                                      d2 ----------- M3 ---+--- Cout 10 pF --- rfout
                                      |                    |
       Lg2 7.57 nH --- g2 ---------- M2                    M4 3.5 mA
        |                             |
       Cs1 1.5 pF                     s2 --- Cbyp 10 pF --- vss
        |                             |
        |                             L1 6.41 nH
        |                             |
        +---------------------------- d1
                                      |
                                     M1c (gate at vb1c, bypassed)
                                      |
 rfin --- Lg1 2.63 nH --- Cin 3 pF --- g1 --- M1 (Cex 420 fF from g1 to s1)
                                      |
                                      s1 --- Ls1 0.66 nH --- vss

 rfout --- Cdet --- detector nfet --- pfet mirror x6 --- load and RC filter --- transmission gate --- atest
 test (weak pull-down) --- two inverters --- detector enable and gate drives
 bias: beta multiplier with start-up, cascoded M1 replica (vb1, vb1c), vdd divider (vb2), M4 replica (vb3), detector current (ibd)
```

## Results at the typical corner

All figures come from the schematic at tt (tt process, 1.80 V, 27 C), from `signoff run signoff/saruwb.toml` and the matching `signoff sim signoff/saruwb.toml BENCH --corner tt`. None comes from an extracted layout yet.

| Quantity | Bench | Limit | At tt |
|---|---|---|---|
| S21, least from 3.0 to 5.0 GHz | sparam | at least 9 dB | 16.85 dB |
| S11, greatest in band | sparam | at most -7 dB | -8.46 dB |
| S22, greatest in band | sparam | at most -10 dB | -15.02 dB |
| Rollett K, least from 0.1 to 20 GHz | sparam | above 1 | 86.7 |
| abs(delta), greatest from 0.1 to 20 GHz | sparam | below 1 | 0.855 |
| Gain flatness in band (stretch) | sparam | at most 2 dB | 3.86 dB |
| Noise figure, greatest in band | noise | at most 5.5 dB | 4.92 dB |
| Supply current, test low | startup | at most 10 mA | 9.36 mA |
| Bias settling after a 10 us ramp | startup | at most 2 us | -0.85 us (settled before the ramp ends) |
| Transducer gain at 4 GHz, -30 dBm, after power-up | main | at least 9 dB | 16.59 dB |
| Detector slope, least step, -30 to -20 dBm | detector | at least 3 mV/dB | 13.3 mV/dB |
| Detector slope under mismatch, 20 samples | detector | at least 3 mV/dB | 9.07 mV/dB worst |
| S21 shift with test raised | detload | below 0.5 dB | 0.011 dB |
| IIP3 at 4 GHz (stretch) | iip3 | at least -10 dBm | -14.7 dBm |
| vdd less M2's gate bias (own row) | sparam | at least 0.1 V | 0.138 V |

Across the five corners every binding row holds on the schematic except the noise figure (6.59 dB) and S11 (-4.77 dB) at ss_hot. These, the rows that still need a model or a layout, and the stretch rows are listed with their figures in `signoff/pending`, which CI prints. doc/design_notes.md keeps the failures met on the way and the attempts at the open rows, and doc/design_review.rst the review findings with the runs that cover them.

## Getting started

The project needs, on the machine: ngspice 45, the SKY130 PDK under `$PDK_ROOT` (sky130A), Python 3 with venv, make, and `signoff`, the sign-off tool that judges every row of the specification. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run the whole circuit's benches at the typical corner, with their figures printed:

    make main

Run the tests (the measurement code's pytest cases, then `signoff run signoff/saruwb.toml` over every corner, the mismatch samples and the planted fault):

    make test

Both commands create the Python environment in `.venv` from `requirements.txt` on first use. `.ci/run` installs the Debian packages and runs `make test`.

## Ports

| Port | Direction | Description |
|---|---|---|
| rfin | input | 50 ohm RF input, AC coupled by Cin |
| rfout | output | 50 ohm RF output, AC coupled by Cout |
| test | input | 1.8 V CMOS with a weak pull-down (about 4 uA). High enables the detector and the transmission gate |
| atest | analog output | Filtered detector voltage, rising with tone level, when test is high. High impedance when test is low |
| vdd | supply | 1.71 to 1.89 V |
| vss | ground | |

The core, `saruwb_core`, has the pins lg1, s1, d1, s2, cs1, g2, ld, rfout, test, atest, vdd and vss. `saruwb` adds the coils and the wire-load estimates.

## Coils

Each coil (ip/coil.spice) is a series inductance with a series loss for a Q of 8 at 4 GHz, and a capacitance of 12.5 fF per nH at each port to vss through 25 ohm. The values below are from an AC run of the model with one end grounded.

| Coil | Nodes | Value | Self-resonance | Q at 4 GHz |
|---|---|---|---|---|
| Lg1 | rfin to lg1 | 2.63 nH | 17.2 GHz | 7.5 |
| Ls1 | s1 to vss | 0.66 nH | above 60 GHz | 8.0 |
| L1 | d1 to s2 | 6.41 nH | 7.0 GHz | 4.7 |
| Lg2 | cs1 to g2 | 7.57 nH | 5.9 GHz | 3.6 |
| Ld | ld to vdd | 1.53 nH | 29.5 GHz | 7.8 |

L1 and Lg2 work close to their self-resonance, which is part of the interstage tuning. A drawn spiral must reproduce it.

## Benches

Every bench is a plain ngspice deck in bench/ that includes ip/saruwb.spice, drives rfin from 50 ohm and loads rfout with 50 ohm and atest with the tester's 10 pF and 1 Mohm. The measurement code (saruwb/measure.py) runs after each deck and prints its figures. Each bench withholds its figures when the supply current is outside half to twice the value expected at its corner.

| Bench | Analysis | Figures | Time at tt |
|---|---|---|---|
| sparam | .sp from 0.1 to 20 GHz, test low | s21_min_db, s11_max_db, s22_max_db, k_min, delta_max, flatness_db, vb2_headroom_v | 1.3 s |
| noise | .noise from 3 to 5 GHz | nf_max_db | 1.1 s |
| startup | transient, 10 us supply ramp | settle_us, idd_ma | 1.4 s |
| main | transient, 1 us ramp, input kick, then a -30 dBm tone at 4 GHz | gain_db (withheld unless g2, s2 and rfout ring down) | 63 s |
| detector | transient from the operating point, test high, six tone levels | slope_min_mv_per_db | 31 s |
| detload | .sp with test low and high | s21_shift_db | 1.1 s |
| iip3 | two-tone transient from the operating point, 3.95 and 4.05 GHz, -35 dBm each | iip3_dbm | 7.5 s |

Times are the wall time of `signoff sim` for one run on one core. The whole `signoff run` takes about 3.5 minutes on 8 cores, most of it the 25 detector runs and the five main runs, and `.ci/run` on a fresh clone with an empty HOME took 240 s in all, including the package installs and the Python environment.
