* saruwb 4 GHz gain beside a 5.8 GHz blocker
.include ../../ip/saruwb.spice

* supply, test low
vdd vdd 0 {vdd}
vtest testdrive 0 0
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* A -40 dBm tone (6.3246 mV open-circuit peak) and the blocker, both from the
* operating point and summed in the 50 ohm source. The runs set the blocker's
* available power with --at blocker_dbm, or turn it off with --at blocker=0.
.param blocker=1
.param blocker_dbm=-30
vtone source mid dc 0 sin(0 6.3246m 4g)
vblocker mid 0 dc 0 sin(0 {blocker*sqrt(0.4*pow(10, blocker_dbm/10))} 5.8g)
rsource source rfin 50
rload rfout 0 50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

* Hold the step fixed at 5 ps with the truncation-error control off, as in
* the detector bench.
.option trtol=1000 klu

.control
save v(rfout) i(vdd)
op
let idd = -i(vdd)
echo $&idd > supply.txt
tran 5p 30n 0 5p
wrdata blocking.txt v(rfout)
.endc
.end
