* saruwb buffer sink current at the operating point
.include ../../ip/saruwb.spice

* supply, test low
vdd vdd 0 {vdd}
vtest testdrive 0 0
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* 50 ohm source and load
rsource rfin 0 50
rload rfout 0 50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

.control
set num_threads=1
op
let idd = -i(vdd)
echo $&idd > supply.txt
.endc
.end
