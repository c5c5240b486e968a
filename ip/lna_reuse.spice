* saruwb current-reuse stage

.subckt lna_reuse d1 s2 cs1 g2 d2 ld vb2 vss

* drive the gate through the series branch
xcs1 d1 cs1 sky130_fd_pr__cap_mim_m3_1 w=24.6 l=24.6 $ 1.2 pF, in series with coil Lg2
xrb2 vb2 g2 vss sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kohm gate feed

* second gain device on the stack current
* M2's body is tied to s2 in an isolated p-well. With its body at vss, body
* effect raised its gate-source voltage to 1 V and left the cascode below it
* out of saturation at ss_hot.
xm2 d2 g2 s2 s2 sky130_fd_pr__nfet_01v8 w=130 l=0.15 nf=26 ad=18.85 as=20.3 pd=137.5 ps=148.1 $ 44 mS at the stack current, Miller capacitance sets the interstage

* damp the interstage
* M2's bypassed source gives its gate a negative resistance that held up both
* interstage poles, near 2.7 and 6.5 GHz. The resistor across L1 damps them.
* Less resistance flattens the band further but costs S11 at 3 GHz and noise
* at 5 GHz.
xrdamp d1 s2 vss sky130_fd_pr__res_high_po_2p85 l=2.87 $ 470 ohm across L1

* bypass the source
* M2's source current flows into Cbyp, and a smaller one gives the gate a
* larger negative resistance, -gm2/(w^2 Cgs2 Cbyp).
xcbyp1 s2 vss sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4 $ 1.1 pF unit, nine for 10 pF
xcbyp2 s2 vss sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4 $ bypass unit
xcbyp3 s2 vss sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4 $ bypass unit
xcbyp4 s2 vss sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4 $ bypass unit
xcbyp5 s2 vss sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4 $ bypass unit
xcbyp6 s2 vss sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4 $ bypass unit
xcbyp7 s2 vss sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4 $ bypass unit
xcbyp8 s2 vss sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4 $ bypass unit
xcbyp9 s2 vss sky130_fd_pr__cap_mim_m3_1 w=23.4 l=23.4 $ bypass unit

* shunt-peaked load with coil Ld
xrd1 ld d2 vss sky130_fd_pr__res_high_po_5p73 l=0.51 $ load leg, five for about 20 ohm, l=0.51 is the shortest leg the rules allow
xrd2 ld d2 vss sky130_fd_pr__res_high_po_5p73 l=0.51 $ load leg
xrd3 ld d2 vss sky130_fd_pr__res_high_po_5p73 l=0.51 $ load leg
xrd4 ld d2 vss sky130_fd_pr__res_high_po_5p73 l=0.51 $ load leg
xrd5 ld d2 vss sky130_fd_pr__res_high_po_5p73 l=0.51 $ load leg

.ends lna_reuse
