* saruwb S21 with the detector off and on
.include ../ip/saruwb.spice

* supply and test input
vdd vdd 0 {vdd}
vtest testdrive 0 {vdd*teston}
.param teston=0
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* 50 ohm ports
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

.control
op
let idd = -i(vdd)
echo $&idd > supply.txt
sp lin 21 3G 5G
wrs2p test_low.s2p

* raise test and repeat, recording the current the detector adds
alterparam teston=1
reset
op
let idd_high = -i(vdd)
echo $&idd_high > supply_high.txt
sp lin 21 3G 5G
wrs2p test_high.s2p
.endc
.end
