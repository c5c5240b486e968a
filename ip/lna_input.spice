* saruwb input stage

.subckt lna_input lg1 s1 d1 vb1 vb1c g1 n1 vss

* couple the input
xcin1 lg1 g1 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, half of Cin
xcin2 lg1 g1 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 3 pF in all, seven times the input capacitance

* bias the gate from the M1 replica
xrb1 vb1 g1 vss sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kohm, noise well under the source's

* input device
* M1 runs wide at a low current density, near 14 uA/um, so its gm per unit
* of gate capacitance sets the noise at 5 GHz. No capacitor trims its
* gate-source capacitance, because 105 fF there cost 0.9 dB of noise figure
* at 5 GHz in the hot crossings.
xm1 n1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=375 l=0.15 nf=75 ad=55.1 as=55.1 pd=402 ps=402 $ 5.2 mA for 66 mS at tt, 5 um fingers

* cascode
xm1c d1 vb1c n1 vss sky130_fd_pr__nfet_01v8 w=105 l=0.15 nf=21 ad=15.95 as=15.95 pd=116.4 ps=116.4 $ narrow, so n1 carries little capacitance and S11 holds
xcbc1 vb1c vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ local gate bypass, 1 pF
xcbc2 vb1c vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ local gate bypass, 1 pF

.ends lna_input
