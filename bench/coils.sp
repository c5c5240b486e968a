* saruwb coil self-resonance
.include ../ip/saruwb.spice

* Drive each coil alone with 1 A at its core end and ground its other end,
* as vss, vdd, the bypassed s2 and the 50 ohm port do in the part. Lg2 has
* the core at both ends and is driven at g2.
ilg1 0 lg1 dc 0 ac 1
xlg1 0 lg1 0 coil l={l_lg1}
ils1 0 s1 dc 0 ac 1
xls1 s1 0 0 coil l={l_ls1}
il1 0 d1 dc 0 ac 1
xl1 d1 0 0 coil l={l_l1}
ilg2 0 g2 dc 0 ac 1
xlg2 0 g2 0 coil l={l_lg2}
ild 0 ld dc 0 ac 1
xld ld 0 0 coil l={l_ld}

.control
ac lin 4951 1G 100G
wrdata coils.txt v(lg1) v(s1) v(d1) v(g2) v(ld)
.endc
.end
