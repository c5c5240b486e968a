* saruwb S-parameters on a fine grid, with pad capacitance at rfin
.include ../../ip/saruwb.spice

* supply and test input
vdd vdd 0 {vdd}
vtest testdrive 0 0
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* 50 ohm ports
vin rfin 0 dc 0 ac 1 portnum 1 z0 50
vout rfout 0 dc 0 ac 0 portnum 2 z0 50
.csparam Rbase=50

* pad and ESD capacitance, none unless a run sets it with --at pad_c
.param pad_c=0
cpad rfin 0 {pad_c}

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

.control
op
let idd = -i(vdd)
echo $&idd > supply.txt
sp lin 301 2.5G 5.5G
wrs2p sparam.s2p
.endc
.end
