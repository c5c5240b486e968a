* saruwb output buffer

.subckt buffer d2 rfout vb3 vdd vss

* follow d2 into 50 ohm
xm3 vdd d2 n3 vss sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ narrow, so Zout stays near 50 ohm at 2.9 mA
* I(M4) x 50 ohm sets the output clipping level, 145 mV at the typical corner.
xm4 n3 vb3 vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.25 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 $ 2.9 mA sink, L=0.25 for output resistance

* couple the output
* Cout is large because S11 S22 nears 1 at 0.1 GHz, where both ports are
* open, and |delta| must stay below 1 there.
xcout1 n3 rfout sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ 1.25 pF unit, eight for 10 pF
xcout2 n3 rfout sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ coupling unit
xcout3 n3 rfout sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ coupling unit
xcout4 n3 rfout sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ coupling unit
xcout5 n3 rfout sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ coupling unit
xcout6 n3 rfout sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ coupling unit
xcout7 n3 rfout sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ coupling unit
xcout8 n3 rfout sky130_fd_pr__cap_mim_m3_1 w=25 l=25 $ coupling unit

.ends buffer
