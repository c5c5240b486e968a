* saruwb drawn core

.include lna_input.spice
.include lna_reuse.spice
.include buffer.spice
.include bias.spice
.include detector.spice

.subckt saruwb_core lg1 s1 d1 s2 cs1 g2 ld rfout test atest vdd vss
xinput lg1 s1 d1 vb1 vb1c vss lna_input
xreuse d1 s2 cs1 g2 d2 ld vb2 vss lna_reuse
xbuffer d2 rfout vb3 vdd vss buffer
xbias vdd vss vb1 vb1c vb2 vb3 ibd bias
xdetector rfout test atest ibd vdd vss detector
.ends saruwb_core
