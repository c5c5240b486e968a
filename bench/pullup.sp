* saruwb en pull-up
.include ../ip/saruwb.spice

* supply and test input
vdd vdd 0 {vdd}
vtest testdrive 0 0
rtest testdrive test 1k

* en driven low by the host, which sinks the pull-up's current
ven en 0 0

* 50 ohm ports
rsource rfin 0 50
rload rfout 0 50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

.control
op
let pullup_ua = i(ven) * 1e6
echo "en_pullup_ua = $&pullup_ua"
.endc
.end
