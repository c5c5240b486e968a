* saruwb test-mode detector, tight reference
.include ../../ip/saruwb.spice

* supply, test high
vdd vdd 0 {vdd}
vtest testdrive 0 {vdd}
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* The tone starts from the operating point at 40 ns and steps from -30 to
* -20 dBm available every 160 ns, eight time constants of the atest pin. Each
* open-circuit peak is sqrt(8 x 50 ohm x P).
venvelope envelope 0 pwl(0 0 40n 0 41n 20.000m 200n 20.000m 201n 25.179m 360n 25.179m 361n 31.698m 520n 31.698m 521n 39.905m 680n 39.905m 681n 50.238m 840n 50.238m 841n 63.246m 1000n 63.246m)
btone source 0 v = v(envelope)*sin(2*3.14159265358979*4e9*time)
rsource source rfin 50
rload rfout 0 50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

* Hold the step fixed at 2.5 ps, a quarter of the sign-off bench's, with the
* truncation-error control off and a tight tolerance. With the earlier mirror
* gain of 6 the first level's rise moved 0.48, 0.22 and 0.06 mV from 20 to
* 10, 5 and 2.5 ps at tt.
.option reltol=1e-6 trtol=1000 klu

.control
save v(atest) i(vdd)
op
let idd = -i(vdd)
echo $&idd > supply.txt
tran 2.5p 1u 0 2.5p
wrdata atest.txt v(atest)
.endc
.end
