* Lumped on-chip coil

* Series loss is set for a Q of 8 at 4 GHz. Each port sees 12.5 fF per nH to the
* substrate through 100 ohm, which puts the self-resonance with one end grounded
* near 45 GHz / L[nH] (9 GHz for 5 nH), as for a drawn spiral of that value.
.subckt coil a b vss l=1n
.param rloss={2*3.14159265*4e9*l/8}
.param cport={12.5e-6*l}
lseries a mid {l}
rseries mid b {rloss}
cporta a suba {cport}
rsuba suba vss 25
cportb b subb {cport}
rsubb subb vss 25
.ends coil
