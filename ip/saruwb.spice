* saruwb LNA with its coils

.include coil.spice
.include wires.spice
.include saruwb_core.spice

* coil values, shared with the coils' own bench
.param l_lg1=3.175n
.param l_ls1=0.725n
.param l_l1=5.25n
.param l_lg2=5.24n
.param l_ld=1.75n

.subckt saruwb rfin rfout test atest en vdd vss
xcore lg1 s1 d1 s2 cs1 g2 ld rfout test atest en vdd vss saruwb_core

* coils, values set with the core's tuning
xlg1 rfin lg1 vss coil l={l_lg1}
xls1 s1 vss vss coil l={l_ls1}
xl1 d1 s2 vss coil l={l_l1}
xlg2 cs1 g2 vss coil l={l_lg2}
xld ld vdd vss coil l={l_ld}

xwires lg1 s1 d1 s2 cs1 g2 ld rfout vss wires
.ends saruwb
