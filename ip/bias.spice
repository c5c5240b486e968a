* saruwb constant-gm bias
.subckt bias vdd vss vb1 vb1c vb2 vb3 ibd

* Mirror the core current from the top
xcore_p_diode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ 10 uA mirror unit
xcore_p_out ngate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ mirror unit

* Set the reference with the degenerated pair
xcore_n_diode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ nfet unit, strong inversion
xcore_n_wide0 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ K = 4, unit 1
xcore_n_wide1 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ K = 4, unit 2
xcore_n_wide2 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ K = 4, unit 3
xcore_n_wide3 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ K = 4, unit 4
xcore_res degen vss vss sky130_fd_pr__res_high_po_0p69 l=25.3 $ 12.4 kohm for 10 uA

* Pull the core out of the zero state
xstart_pullup kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, about 1 uA
xstart_sense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ outruns the pull-up
xstart pgate kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sinks about 0.1 mA when kicked

* Source the detector current
xibd_source ibd pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ two pfet units, 20 uA

* Replicate the input device and its cascode
* Close the replica's diode loop through its own cascode, so that its drain
* sits at the drain voltage of M1.
* A plain diode at L=0.15 runs M1 about 30% low because of the output conductance.
* Keep the replica at w=8 nf=2 to share M1's model bin (7 um and wider),
* because narrower replicas track M1 poorly over corners.
xrep1_source vb1c pgate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=1 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08 $ 25 units, 5.4 mA in M1 at tt
xrep1_shift vb1c vb1 vss sky130_fd_pr__res_high_po_1p41 l=4.5 $ 1.3 kohm, sets the drain voltage of M1
xrep1c vb1 vb1c replica_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ M1c over 17.5
xrep1 replica_mid vb1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ M1 over 26

* Replicate the buffer sink
xrep4_source vb3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=88 l=1 nf=22 ad=12.76 as=13.92 pd=94.38 ps=102.96 $ 11 units, sets 3.5 mA in M4
xrep4 vb3 vb3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ M4 over 30

* Divide the supply for the upper gate
* Take vb2 as 12/13 of vdd. M2's gate sits about 1 V above s2 because of body
* effect, and a divider that follows vdd keeps it at least 0.13 V below the
* rail at every corner.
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
xdivider12 tap11 vss vss sky130_fd_pr__res_high_po_0p69 l=26 $ divider unit

* Decouple the bias lines
xdecouple_vb1 vb1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF RF bypass
xdecouple_vb1c0 vb1c vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ cascode RF ground
xdecouple_vb1c1 vb1c vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ cascode RF ground
xdecouple_vb1c2 vb1c vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ cascode RF ground
xdecouple_vb1c3 vb1c vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ cascode RF ground
xdecouple_vb2 vb2 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, tau under 30 ns
xdecouple_vb3 vb3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF RF bypass

.ends bias
