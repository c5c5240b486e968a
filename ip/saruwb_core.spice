* saruwb drawn core

.include lna_input.spice
.include lna_reuse.spice
.include buffer.spice
.include bias.spice
.include enable.spice
.include detector.spice

.subckt saruwb_core lg1 s1 d1 s2 cs1 g2 ld rfout test atest en vdd vss
* M1's gate and drain, the beta multiplier's gates and the start-up gate are
* nets of this level, so benches can read them on the extracted core.
xinput lg1 s1 d1 vb1 vb1c g1 n1 vss lna_input
xreuse d1 s2 cs1 g2 d2 ld vb2 vss lna_reuse
xbuffer d2 rfout vb3 vdd vss buffer
xenable en asleep awake vdd vss enable
xbias vdd vss vb1 vb1c vb2 vb3 ibd pgate ngate kick awake asleep bias
xdetector rfout test atest ibd awake vdd vss detector
.ends saruwb_core
