* saruwb test-mode detector over six tone levels
.include ../ip/saruwb.spice

* supply, test high
vdd vdd 0 {vdd}
vtest testdrive 0 {vdd}
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* The tone starts from the operating point at 5 ns and steps from -30 to
* -20 dBm available every 40 ns, about four time constants of the atest pin,
* and the post extrapolates each level from its settling. Each open-circuit
* peak is sqrt(8 x 50 ohm x P).
venvelope envelope 0 pwl(0 0 5n 0 6n 20.000m 45n 20.000m 46n 25.179m 85n 25.179m 86n 31.698m 125n 31.698m 126n 39.905m 165n 39.905m 166n 50.238m 205n 50.238m 206n 63.246m 245n 63.246m)
btone source 0 v = v(envelope)*sin(2*3.14159265358979*4e9*time)
rsource source rfin 50
rload rfout 0 50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

* Hold the step fixed at 10 ps, with the truncation-error control off. A step
* that follows the tone's phase biases the average of the detector's current
* and moved the levels by millivolts, more at a tight tolerance than at the
* default. With a fixed step the levels converge as the step shrinks, and the
* tolerance costs nothing.
.option reltol=1e-5 trtol=1000 klu

.control
save v(atest) i(vdd)
op
let idd = -i(vdd)
echo $&idd > supply.txt
tran 10p 245n 0 10p
wrdata atest.txt v(atest)
.endc
.end
