* saruwb noise figure with pad capacitance at rfin
.include ../../ip/saruwb.spice

* supply and test input
vdd vdd 0 {vdd}
vtest testdrive 0 0
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* The source resistor and the load are noiseless, so the input-referred
* noise is the amplifier's own and the 290 K source is added in the post.
vin source 0 dc 0 ac 1
rsource source rfin 50 noisy=0
rload rfout 0 50 noisy=0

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
noise v(rfout) vin lin 21 3G 5G
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
