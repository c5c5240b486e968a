* saruwb bias lines after a supply kick
.include ../../ip/saruwb.spice

* 50 mV supply step with a 0.5 ns edge at 50 ns, from the operating point
* The post reads the lines from 55 ns, after the edge's own feedthrough.
vdd vdd 0 pwl(0 {vdd} 50n {vdd} 50.5n {vdd+0.05})
vtest testdrive 0 0
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* 50 ohm ports, no signal
vin source 0 0
rsource source rfin 50
rload rfout 0 50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

.control
save i(vdd) v(x1.xcore.vb1) v(x1.xcore.vb1c) v(x1.xcore.pgate) v(x1.xcore.ngate)
op
let idd = -i(vdd)
echo $&idd > supply.txt
tran 20p 3.05u 0 50p
wrdata biaskick.txt v(x1.xcore.vb1) v(x1.xcore.vb1c) v(x1.xcore.pgate) v(x1.xcore.ngate)
.endc
.end
