* saruwb whole-circuit gain from power-up
.include ../ip/saruwb.spice

* 1 us supply ramp, test low
vdd vdd 0 pwl(0 0 1u {vdd})
vtest testdrive 0 0
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* A 20 ps, 0.2 V kick at 1.6 us shows any ringing at g2, s2 and rfout before
* the tone starts. The tone is -30 dBm available, 20 mV open-circuit peak.
vkick source tone pulse(0 0.2 1.6u 10p 10p 20p 1)
vtone tone 0 dc 0 sin(0 0.02 4g 1.7u)
rsource source rfin 50
rload rfout 0 50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

* Let the step grow to 400 ps in the quiet ramp and hold accuracy with a
* tight tolerance instead. The step shrinks again by itself once the kick and
* the tone start.
.option reltol=1e-4 klu

.control
save v(rfout) v(x1.g2) v(x1.s2) i(vdd)
tran 5p 1.775u 1.5u 400p
meas tran idd avg i(vdd) from=1.5u to=1.6u
let isupply = -idd
echo $&isupply > supply.txt
wrdata main.txt v(rfout) v(x1.g2) v(x1.s2)
.endc
.end
