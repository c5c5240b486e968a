* saruwb power-down and wake
.include ../ip/saruwb.spice

* supply settled, test low except during the first power-down
vdd vdd 0 {vdd}
vtest testdrive 0 pwl(0 0 3u 0 3.001u {vdd} 6u {vdd} 6.001u 0)
rtest testdrive test 1k

* en low at 0.5 us, high at 10.5 us, low at 13.5 us and high at 16.5 us,
* 1 ns edges through the radio's 1 kohm driver
ven endrive 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 10.5u 0 10.501u {vdd} 13.5u {vdd} 13.501u 0 16.5u 0 16.501u {vdd})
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
save i(vdd) v(atest) v(x1.xcore.pgate) v(x1.xcore.ngate) v(x1.xcore.kick)
tran 1n 19.5u 0 5n
let isup = -i(vdd)
wrdata wake.txt isup v(atest) v(x1.xcore.pgate) v(x1.xcore.ngate) v(x1.xcore.kick)
.endc
.end
