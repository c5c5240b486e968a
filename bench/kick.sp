* saruwb interstage ringing after a kick
.include ../ip/saruwb.spice

* supply, test low
vdd vdd 0 {vdd}
vtest testdrive 0 0
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* 0.2 V, 20 ps kick at 1 ns from the operating point, 50 ohm ports
vkick source 0 pulse(0 0.2 1n 10p 10p 20p 1)
rsource source rfin 50
rload rfout 0 50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

.option klu

* Hold the step at 5 ps, 30 a period at 6.5 GHz, for the whole run, so the
* late swing is resolved as finely as the first.
.control
save v(x1.g2) v(x1.s2) v(x1.d1) i(vdd)
op
let idd = -i(vdd)
echo $&idd > supply.txt
tran 5p 31n 0 5p
wrdata kick.txt v(x1.g2) v(x1.s2) v(x1.d1)
.endc
.end
