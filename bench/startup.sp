* saruwb start-up from a 10 us supply ramp
.include ../ip/saruwb.spice

* 10 us supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})

* The tester's idle driver leaks 10 Mohm to vdd, and the weak pull-down must
* still hold test low.
rtest vdd test 10meg

* Leave en open, so its own pull-up must wake the part.

* 50 ohm ports, no signal
vin source 0 0
rsource source rfin 50
rload rfout 0 50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

* Read the start-up gate, not the start-up current, because the extracted
* core keeps the names of its top-level nets but not of its devices.
.control
save i(vdd) v(x1.xcore.kick)
tran 10n 14u 0 10n
let isup = -i(vdd)
wrdata startup.txt isup v(x1.xcore.kick)
.endc
.end
