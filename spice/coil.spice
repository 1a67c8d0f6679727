* ---------------------------------------------------------------------------
* coil.spice  lumped coil with Q of 12 at 2.4 GHz
* ---------------------------------------------------------------------------
* The kit has no inductor model. Emitter degeneration and the supply choke are
* off-core coils, modelled as L with its series loss R = 2 pi 2.4 GHz L / 12.

.subckt coil A B l=1n
L1 A MID {l}
R1 MID B {2*3.14159265359*2.4e9*l/12}
.ends coil
