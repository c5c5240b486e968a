* saruwb input compression at 4 GHz
.include ../../ip/saruwb.spice

* supply, test low
vdd vdd 0 {vdd}
vtest testdrive 0 0
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* The tone starts from the operating point at -40 dBm available and steps up
* by 2 dB every 10 ns to -10 dBm, each step taking 0.5 ns. Each open-circuit
* peak is sqrt(8 x 50 ohm x P).
venvelope envelope 0 pwl(
+ 0n 6.3246m 10n 6.3246m 10.5n 7.9621m 20n 7.9621m
+ 20.5n 10.0237m 30n 10.0237m 30.5n 12.6191m 40n 12.6191m
+ 40.5n 15.8866m 50n 15.8866m 50.5n 20.0000m 60n 20.0000m
+ 60.5n 25.1785m 70n 25.1785m 70.5n 31.6979m 80n 31.6979m
+ 80.5n 39.9052m 90n 39.9052m 90.5n 50.2377m 100n 50.2377m
+ 100.5n 63.2456m 110n 63.2456m 110.5n 79.6214m 120n 79.6214m
+ 120.5n 100.2374m 130n 100.2374m 130.5n 126.1915m 140n 126.1915m
+ 140.5n 158.8656m 150n 158.8656m 150.5n 200.0000m 160n 200.0000m
+ )
btone source 0 v = v(envelope)*sin(2*3.14159265358979*4e9*time)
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
tran 5p 160n 0 5p
wrdata compression.txt v(rfout)
.endc
.end
