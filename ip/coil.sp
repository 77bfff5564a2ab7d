*-------------------------------------------------------------------------------
* coil.sp  Lumped inductor with Q of 12 at 2.44 GHz
*-------------------------------------------------------------------------------
* The kit has no inductor model. Coils sit outside the drawn core.
.subckt coil A B l=1n q=12
L1  A  m  {l}
R1  m  B  {6.2832*2.44e9*l/q}                                     ; 1.278 ohm per nH
.ends coil
