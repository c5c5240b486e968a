* saruwb input stage

.subckt lna_input lg1 s1 d1 vb1 vb1c vss

* couple the input
xcin1 lg1 g1 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 1.5 pF, half of Cin
xcin2 lg1 g1 sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ 3 pF in all, five times the input capacitance

* bias the gate from the M1 replica
xrb1 vb1 g1 vss sky130_fd_pr__res_high_po_0p35 l=10 $ 11 kohm, noise well under the source's

* input device and Cex
* Cex sets the loaded input Q near 0.7 with Cgs of M1, about 600 fF in all,
* so S11 holds at both band edges while M1 stays small.
xm1 n1 g1 s1 vss sky130_fd_pr__nfet_01v8 w=210 l=0.15 nf=42 ad=30.45 as=31.9 pd=222.18 ps=232.76 $ 5.2 mA for 48 mS, 5 um fingers
xcex g1 s1 sky130_fd_pr__cap_mim_m3_1 w=14.4 l=14.4 $ 420 fF

* cascode
xm1c d1 vb1c n1 vss sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7 $ narrower than M1 for less capacitance at n1
xcbc1 vb1c vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ local gate bypass, 1 pF
xcbc2 vb1c vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ local gate bypass, 1 pF

.ends lna_input
