* saruwb atest settling after TEST rises
.include ../ip/saruwb.spice

* supply, test raised at 50 ns with a 1 ns edge, no tone
vdd vdd 0 {vdd}
vtest testdrive 0 pwl(0 0 50n 0 51n {vdd})
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k
rsource rfin 0 50
rload rfout 0 50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

.option reltol=1e-4

.control
save v(atest)
tran 1n 5u 0 5n
wrdata enable.txt v(atest)
.endc
.end
