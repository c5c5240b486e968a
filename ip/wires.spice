* saruwb pin-to-coil leads

* Each net from a core pin to its coil or port is estimated at 60 um of
* 3 um wide metal 4 over substrate, about 0.3 fF/um with fringe. These leads
* lie outside the drawn core, so they stay when the core is extracted.
.subckt wires lg1 s1 d1 s2 cs1 g2 ld rfout vss
cwlg1 lg1 vss 18f
cws1 s1 vss 18f
cwd1 d1 vss 18f
cws2 s2 vss 18f
cwcs1 cs1 vss 18f
cwg2 g2 vss 18f
cwld ld vss 18f
cwrfout rfout vss 18f
.ends wires
