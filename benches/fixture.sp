*-------------------------------------------------------------------------------
* fixture.sp  Powered front end for the small-signal and TX benches
*-------------------------------------------------------------------------------
* RX_SEL follows the parameter rxsel (1 RX, 0 TX). ANT and TXIN are left to
* the bench.
Xdut  ANT  TXIN  LNA_OUT  RX_SEL  T0  T1  T2  T3  IREF  VDD  VDDH  0  switchguard

*--- Supplies, through the bench wiring --------------------------------------------
Vdd   vdds   0      {vdd}
Rdd   vdds   VDD    0.1
Vddh  vddhs  0      {vddh}
Rddh  vddhs  VDDH   0.1

*--- Mode, trim code 8 and reference ------------------------------------------------
* An ideal reference let ngspice settle on a solution with IREF at -1e15 V
* (trim, one sample at a crossing), so it has an output resistance.
Vsel  sel    0      {rxsel*vdd}
Rsel  sel    RX_SEL 1k
Vt3   t3s    0      {vdd}
Rt3   t3s    T3     1k
Rt2   T2     0      1k
Rt1   T1     0      1k
Rt0   T0     0      1k
Iref  VDD    IREF   50u
Rref  IREF   0      10meg                                      ; the reference's output resistance

*--- Mixer input --------------------------------------------------------------------
.include benches/mixer_load.sp
