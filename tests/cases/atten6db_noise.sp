6 dB resistive pi attenuator, noise figure at 290 K

* The circuit temperature is set instead of per-instance temp=, which ngspice 45
* applies as an offset from the circuit temperature.
.temp 16.85

* Noiseless 50 ohm source and load
vsrc in_source 0 dc 0 ac 1
rsource in_source in 50 noisy=0
rload out 0 50 noisy=0

* Pi attenuator for a voltage ratio of 2 between 50 ohm ports
rshunt_in in 0 150
rseries in out 37.5
rshunt_out out 0 150

.noise v(out) vsrc lin 21 3G 5G

.control
set num_threads=1
run
setplot noise1
wrdata atten6db_inoise.txt inoise_spectrum
.endc

.end
