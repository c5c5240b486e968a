* Lumped on-chip coil

* Coil tolerance and Q at 4 GHz, 1, 1 and 8 at every sign-off corner
* A corner's params set these to run every coil off its value or its loss.
.param coil_inductance_scale=1
.param coil_capacitance_scale=1
.param coil_q=8

* Series loss follows the scaled inductance, so the Q at 4 GHz stays coil_q.
* Each port sees 12.5 fF per nH of the nominal value to the substrate through
* 25 ohm, which puts the self-resonance with one end grounded near
* 45 GHz / L[nH] (9 GHz for 5 nH), as for a drawn spiral of that value.
.subckt coil a b vss l=1n
.param inductance={l*coil_inductance_scale}
.param rloss={2*3.14159265*4e9*inductance/coil_q}
.param cport={12.5e-6*l*coil_capacitance_scale}
lseries a mid {inductance}
rseries mid b {rloss}
cporta a suba {cport}
rsuba suba vss 25
cportb b subb {cport}
rsubb subb vss 25
.ends coil
