* saruwb bias
.subckt bias vdd vss vb1 vb1c vb2 vb3 ibd pgate ngate kick awake asleep

* Mirror the core current from the top
* The ratio of this pair sets the reference current and so the supply current.
* With one 16/2 unit each its mismatch gave 0.35 of the 0.42 mA sigma of the
* supply current, so each side is two 16/4 fingers, drawn ABBA, at the same
* W/L and four times the area.
xcore_p_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=9.28 as=4.64 pd=65.16 ps=32.58 $ 10 uA, the outer fingers
xcore_p_out ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ the inner fingers, on one drain

* Set the reference with the degenerated pair
* The pair runs in weak inversion, so the current is n kT ln(8) / (q R). It
* follows the resistor corner as 1/R and hardly the transistors' mobility,
* where a pair in strong inversion drew 1/(mu R^2) and spread 13.6 to 7.4 mA
* over the hot crossings at 1.71 V. Eight wide units put 78 mV across the
* resistor, so an offset of the pair moves the current a third less than four.
xcore_n_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ nfet unit, W/L of 16 for weak inversion, 16 um^2 for matching
xcore_n_wide0 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ K = 8, unit 1
xcore_n_wide1 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ K = 8, unit 2
xcore_n_wide2 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ K = 8, unit 3
xcore_n_wide3 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ K = 8, unit 4
xcore_n_wide4 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ K = 8, unit 5
xcore_n_wide5 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ K = 8, unit 6
xcore_n_wide6 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ K = 8, unit 7
xcore_n_wide7 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ K = 8, unit 8
xcore_res degen vss vss sky130_fd_pr__res_high_po_0p69 l=16.27 $ 8.2 kohm, 78 mV of n kT ln(8)/q at 9.5 uA

* Pull the core and the replica gate out of the zero state
* Both start-up devices sink through one divider unit, which keeps their pull
* near the reference current. The sense is a copy of the reference unit, so
* it sinks the reference current at every corner, at least twice what the
* pull-up gives even cold at 1.89 V.
xstart_pullup kick asleep vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 2 uA, opened in power-down
xstart_sense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ nfet unit, releases once the reference passes the pull-up
xstart pgate kick start_source vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks tens of uA when kicked
xstart_mirror pmirror kick start_source vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ slews the replica gate while kicked
xstart_limit start_source vss vss sky130_fd_pr__res_high_po_0p69 l=26 $ 12.8 kohm, a divider unit

* Copy the reference onto the replica gate
* The replicas' 17 pF sit on their own gate, fed by two units of the
* reference, so the beta multiplier keeps a small gate and settles within
* about 0.1 us of a wake instead of 1 us.
xcopy_n0 pmirror ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ nfet unit, drawn at an end of the reference row
xcopy_n1 pmirror ngate vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 $ nfet unit, drawn at the other end
xcopy_p pmirror pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ two mirror units, 20 uA

* Source the detector current
xibd_source ibd pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 nf=2 ad=4.64 as=9.28 pd=32.58 ps=65.16 $ two mirror units, 20 uA

* Replicate the input device and its cascode
* Close the replica's diode loop through its own cascode, so that its drain
* sits at the drain voltage of M1.
* A plain diode at L=0.15 runs M1 about 30% low because of the output conductance.
* Draw the replica in M1's 5 um fingers to share its model bin, four of
* them, because the first 8 um replica spread the supply current by 0.5 mA
* (one sigma) under mismatch.
xrep1_source vb1c pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=624 l=2 nf=39 ad=92.8 as=92.8 pd=651.6 ps=651.6 $ 39 mirror units, 5.2 mA in M1 at tt
xrep1_shift vb1c vb1 vss sky130_fd_pr__res_high_po_1p41 l=3.77 $ about 1.1 kohm, sets the drain voltage of M1
xrep1c vb1 vb1c replica_mid vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ M1c's 5 um finger, four of them for matching
xrep1 replica_mid vb1 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ M1's 5 um finger, four of them for matching

* Replicate the buffer sink
xrep4_source vb3 pmirror vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=2 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.4 $ 20 mirror units, 2.9 mA in M4 at tt
xrep4 vb3 vb3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ M4 over 15

* Divide the supply for the upper gate
* Take vb2 as 12/13 of vdd. A divider that follows vdd keeps M2's gate at
* least 0.13 V below the rail at every corner.
xdivider_top vdd vb2 vss sky130_fd_pr__res_high_po_0p69 l=26 $ divider unit, 12.8 kohm
xdivider1 vb2 tap1 vss sky130_fd_pr__res_high_po_0p69 l=26 $ divider unit
xdivider2 tap1 tap2 vss sky130_fd_pr__res_high_po_0p69 l=26 $ divider unit
xdivider3 tap2 tap3 vss sky130_fd_pr__res_high_po_0p69 l=26 $ divider unit
xdivider4 tap3 tap4 vss sky130_fd_pr__res_high_po_0p69 l=26 $ divider unit
xdivider5 tap4 tap5 vss sky130_fd_pr__res_high_po_0p69 l=26 $ divider unit
xdivider6 tap5 tap6 vss sky130_fd_pr__res_high_po_0p69 l=26 $ divider unit
xdivider7 tap6 tap7 vss sky130_fd_pr__res_high_po_0p69 l=26 $ divider unit
xdivider8 tap7 tap8 vss sky130_fd_pr__res_high_po_0p69 l=26 $ divider unit
xdivider9 tap8 tap9 vss sky130_fd_pr__res_high_po_0p69 l=26 $ divider unit
xdivider10 tap9 tap10 vss sky130_fd_pr__res_high_po_0p69 l=26 $ divider unit
xdivider11 tap10 tap11 vss sky130_fd_pr__res_high_po_0p69 l=26 $ divider unit
xdivider12 tap11 foot vss sky130_fd_pr__res_high_po_0p69 l=26 $ divider unit
* Open the foot in power-down. Pulling vb2 low instead would put 141 uA
* through the top unit.
xfoot foot awake vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ about 0.5 kohm, 0.4 mV on vb2

* Decouple the bias lines
xdecouple_vb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF RF bypass
xdecouple_vb1c0 vb1c vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ cascode RF ground
xdecouple_vb1c1 vb1c vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ cascode RF ground
xdecouple_vb1c2 vb1c vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ cascode RF ground
xdecouple_vb1c3 vb1c vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ cascode RF ground
xdecouple_vb2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, tau under 30 ns
xdecouple_vb3 vb3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF RF bypass

* Stop the bias in power-down
xoff_pgate pgate awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the reference off
xoff_pmirror pmirror awake vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds every replica off
xoff_ngate ngate asleep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ two minimum fingers, drawn in one row
* Hold the start-up gate low too, because a free kick node lets the start-up
* fight the pgate switch with 0.1 mA.
xoff_kick kick asleep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ two minimum fingers, drawn in one row
xoff_vb1 vb1 asleep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ two minimum fingers, drawn in one row
xoff_vb1c vb1c asleep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ drains 9 pF of bypass in about 25 ns
xoff_vb3 vb3 asleep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ two minimum fingers, drawn in one row
xoff_ibd ibd asleep vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84 $ two minimum fingers, drawn in one row

.ends bias
