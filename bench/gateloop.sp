* saruwb gate loop resistance of M2
.include ../ip/saruwb.spice

* supply, test low
vdd vdd 0 {vdd}
vtest testdrive 0 0
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* 50 ohm ports
rsource rfin 0 50
rload rfout 0 50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

* The part is wired here as in ip/saruwb.spice, because vloop must break the
* loop inside it. Only coil Lg2's g2 end differs, and tests/test_benches.py
* holds the rest to ip/saruwb.spice.
xcore lg1 s1 d1 s2 cs1 g2 ld rfout test atest en vdd 0 saruwb_core
xlg1 rfin lg1 0 coil l={l_lg1}
xls1 s1 0 0 coil l={l_ls1}
xl1 d1 s2 0 coil l={l_l1}
xlg2 cs1 lg2_g2 0 coil l={l_lg2}
xld ld vdd 0 coil l={l_ld}
xwires lg1 s1 d1 s2 cs1 g2 ld rfout 0 wires

* break the gate loop between Lg2 and g2
vloop lg2_g2 g2 dc 0 ac 1

.control
op
let idd = -i(vdd)
echo $&idd > supply.txt
ac lin 401 3G 7G
let z = -1 / i(vloop)
wrdata gateloop.txt z
.endc
.end
