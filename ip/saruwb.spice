* saruwb LNA with its coils

.include coil.spice
.include wires.spice
.include saruwb_core.spice

.subckt saruwb rfin rfout test atest en vdd vss
xcore lg1 s1 d1 s2 cs1 g2 ld rfout test atest en vdd vss saruwb_core

* coils, values set with the core's tuning
xlg1 rfin lg1 vss coil l=2.63n
xls1 s1 vss vss coil l=0.70n
xl1 d1 s2 vss coil l=6.33n
xlg2 cs1 g2 vss coil l=4.84n
xld ld vdd vss coil l=1.27n

xwires lg1 s1 d1 s2 cs1 g2 ld rfout vss wires
.ends saruwb
