* saruwb production test tones at 4 GHz
.include ../ip/saruwb.spice

* supply, test high
vdd vdd 0 {vdd}
vtest testdrive 0 {vdd}
rtest testdrive test 1k

* part awake
ven endrive 0 {vdd}
ren endrive en 1k

* The tone is off for the first 200 ns, then steps from -45 to -20 dBm
* available in 5 dB steps every 200 ns, ten time constants of the atest pin.
* Each open-circuit peak is sqrt(8 x 50 ohm x P). The lowest tone keeps the
* output below -21 dBm at the corners of highest gain, where the rule reads a
* 9 dB part's rise.
venvelope envelope 0 pwl(0 0 200n 0 201n 3.557m 400n 3.557m 401n 6.325m 600n 6.325m 601n 11.247m 800n 11.247m 801n 20.000m 1000n 20.000m 1001n 35.566m 1200n 35.566m 1201n 63.246m 1400n 63.246m)
btone source 0 v = v(envelope)*sin(2*3.14159265358979*4e9*time)
rsource source rfin 50
rload rfout 0 50

* tester pin on atest
catest atest 0 10p
ratest atest 0 1meg

x1 rfin rfout test atest en vdd 0 saruwb

* Hold the detector's gate charge tightly, as in the detector bench.
.option reltol=1e-4

.control
save v(atest) v(rfout)
tran 10p 1400n 0 10p
wrdata production.txt v(atest) v(rfout)
.endc
.end
