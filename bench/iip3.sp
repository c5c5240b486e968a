* saruwb two-tone intercept at 4 GHz
.include ../ip/saruwb.spice

* supply, test low
vdd vdd 0 {vdd}
vtest testdrive 0 0
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* two tones 100 MHz apart from the operating point, each -35 dBm available
* (11.25 mV open-circuit peak), read from 30 to 50 ns, whole periods of both
vtone1 source mid dc 0 sin(0 11.25m 3.95g)
vtone2 mid 0 dc 0 sin(0 11.25m 4.05g)
rsource source rfin 50
rload rfout 0 50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

.option klu

.control
save v(rfout) i(vdd)
op
let idd = -i(vdd)
echo $&idd > supply.txt
tran 5p 50n 0 5p
wrdata iip3.txt v(rfout)
.endc
.end
