* coil: lumped on-chip/bond inductor model, two terminals A B; L set per instance.
* Series loss for Q = 12 at 2.44 GHz: Rs = 2*pi*f*L/Q = 1.278 ohm per nH.
* Lumped model outside the drawn core (the kit has no inductor model).
.subckt coil A B l=1n q=12
L1 A m {l}                       ; the inductance itself
R1 m B {6.2832*2.44e9*l/q}       ; series loss that sets Q = 12 at 2.44 GHz
.ends coil
