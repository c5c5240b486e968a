* saruwb replica mirrors under mismatch, as drawn and as one instance each
* `make mirror-mismatch` runs this deck once a seed. It supplies kit.spice,
* which holds the kit's tt_mm library, so that every instance draws its own
* mismatch as in the sign-off's runs, and the seed.
.include kit.spice
.temp 27
.param vdd=1.8

* Hold the schematic core's operating point at tt: 18.9 uA into the pfet
* diode (pmirror at 0.59 V), the replica source's drain at vb1c (1.25 V), vb1
* at 0.83 V, the replica's drain at 0.37 V and M1's at n1 (0.27 V).

* one finger as Magic extracts it
.subckt pfinger d g s
xf d g s s sky130_fd_pr__pfet_01v8 w=16 l=2 ad=2.32 as=2.32 pd=16.29 ps=16.29
.ends pfinger

.subckt pfingers13 d g s
x0 d g s pfinger
x1 d g s pfinger
x2 d g s pfinger
x3 d g s pfinger
x4 d g s pfinger
x5 d g s pfinger
x6 d g s pfinger
x7 d g s pfinger
x8 d g s pfinger
x9 d g s pfinger
x10 d g s pfinger
x11 d g s pfinger
x12 d g s pfinger
.ends pfingers13

.subckt nfinger d g s
xf d g s s sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=0.725 as=0.725 pd=5.29 ps=5.29
.ends nfinger

.subckt nfingers5 d g s
x0 d g s nfinger
x1 d g s nfinger
x2 d g s nfinger
x3 d g s nfinger
x4 d g s nfinger
.ends nfingers5

* replica source and M1's replica as drawn, one instance a finger
.subckt drawn vdd
isink pmirror 0 18.9u
xdiode0 pmirror pmirror vdd pfinger
xdiode1 pmirror pmirror vdd pfinger
xsource0 source_drain pmirror vdd pfingers13
xsource1 source_drain pmirror vdd pfingers13
xsource2 source_drain pmirror vdd pfingers13
vsource source_drain 0 1.25
vgate gate 0 0.83
xrep1_0 rep1_drain gate 0 nfinger
xrep1_1 rep1_drain gate 0 nfinger
xrep1_2 rep1_drain gate 0 nfinger
xrep1_3 rep1_drain gate 0 nfinger
vrep1 rep1_drain 0 0.37
xm1_0 m1_drain gate 0 nfingers5
xm1_1 m1_drain gate 0 nfingers5
xm1_2 m1_drain gate 0 nfingers5
xm1_3 m1_drain gate 0 nfingers5
xm1_4 m1_drain gate 0 nfingers5
xm1_5 m1_drain gate 0 nfingers5
xm1_6 m1_drain gate 0 nfingers5
xm1_7 m1_drain gate 0 nfingers5
xm1_8 m1_drain gate 0 nfingers5
xm1_9 m1_drain gate 0 nfingers5
xm1_10 m1_drain gate 0 nfingers5
xm1_11 m1_drain gate 0 nfingers5
xm1_12 m1_drain gate 0 nfingers5
xm1_13 m1_drain gate 0 nfingers5
xm1_14 m1_drain gate 0 nfingers5
vm1 m1_drain 0 0.27
.ends drawn

* the same devices as one instance each, as ip/bias.spice and ip/lna_input.spice have them
.subckt single vdd
isink pmirror 0 18.9u
xdiode pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16
xsource source_drain pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=624 l=2 nf=39 ad=92.8 as=92.8 pd=651.6 ps=651.6
vsource source_drain 0 1.25
vgate gate 0 0.83
xrep1 rep1_drain gate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
vrep1 rep1_drain 0 0.37
xm1 m1_drain gate 0 0 sky130_fd_pr__nfet_01v8 w=375 l=0.15 nf=75 ad=55.1 as=55.1 pd=402 ps=402
vm1 m1_drain 0 0.27
.ends single

vdd vdd 0 {vdd}
xdrawn vdd drawn
xsingle vdd single

.control
op
let source_drawn_ua = i(v.xdrawn.vsource) * 1e6
let source_single_ua = i(v.xsingle.vsource) * 1e6
let m1_ratio_drawn = i(v.xdrawn.vm1) / i(v.xdrawn.vrep1)
let m1_ratio_single = i(v.xsingle.vm1) / i(v.xsingle.vrep1)
print source_drawn_ua source_single_ua m1_ratio_drawn m1_ratio_single
.endc
.end
