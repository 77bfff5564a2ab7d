loop_known: two-pole loop of known phase margin, probed as the loop bench does
*-------------------------------------------------------------------------------
* loop_known.sp  Known loop for the Tian probe
*-------------------------------------------------------------------------------
* T = 1000 x 10k/(10k + 1k) / ((1 + s/(2 pi 1 kHz)) (1 + s/(2 pi 10 MHz))).
* The 1k output and 10k input resistances load each other across the break,
* which the probe must see.

*--- Amplifier, input x, output y ----------------------------------------------
Rin   x  0  10k
E1    a  0  x  0  -1000
R1    a  b  1k
C1    b  0  159.155n
E2    c  0  b  0  1
R2    c  d  1k
C2    d  0  15.9155p
E3    e  0  d  0  1
Rout  e  y  1k

*--- Probe ---------------------------------------------------------------------
.param pv=1 pi=0
Vpr  x  y  dc 0 ac {pv}
Ipr  0  x  dc 0 ac {pi}

.control
ac dec 40 10 1G
let vx1 = v(x)
let iv1 = i(vpr)
alterparam pv=0
alterparam pi=1
reset
ac dec 40 10 1G
let vx2 = v(x)
let iv2 = i(vpr)
let t = -1/(1 - 1/(2*(ac1.iv1*vx2 - ac1.vx1*iv2) + ac1.vx1 + iv2))
wrdata loop_known.txt t
.endc
.end
