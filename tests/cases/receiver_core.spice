* Buffer of a small extracted core, for the receiver's search for M4
.subckt saruwb_core d2 rfout vdd vss
X0 vdd d2 xbuffer_n3 vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
X1 xbuffer_n3 vb3 vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=20 l=0.25
X2 vss vb3 xbuffer_n3 vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=20 l=0.25
X3 vb3 vb3 vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.25
X4 vss vb3 xbuffer_n3 vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.58 as=0.725 ps=5.29 w=20 l=0.25 nf=2
X5 xdetector_tap vb3 vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X6 xbuffer_n3 rfout sky130_fd_pr__cap_mim_m3_1 l=25 w=25
C0 xbuffer_n3 vss 1e-15
.ends
