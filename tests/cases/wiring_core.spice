* Wiring of a small extracted core, for the model's reader
.subckt saruwb_core lg1 g1 rfout vdd vss
Cw0 g1 vss 1e-15
Cw1 g1 lg1 2e-15
Cw2 vdd vss 5e-15
Cw3 xbuffer_n3 vb3 3e-15
Cw4 vss g1 4e-15
X0 n1 g1 s1 vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.15
.ends
.subckt other a vss
Cw9 a g1 7e-15
.ends
