*-------------------------------------------------------------------------------
* powerup_fixture.sp  Front end powered up from 0 V
*-------------------------------------------------------------------------------
* VDDH ramps over 10 us; VDD, RX_SEL and the trim code 8 ramp over 1 us from
* tvdd, which the bench sets.
Xdut  ANT  TXIN  LNA_OUT  RX_SEL  T0  T1  T2  T3  IREF  VDD  VDDH  0  switchguard

*--- Supplies ---------------------------------------------------------------------
Vddh  vddhs  0      PWL(0 0 10u {vddh})
Rddh  vddhs  VDDH   0.1
Vdd   vdds   0      PWL(0 0 {tvdd} 0 {tvdd+1u} {vdd})
Rdd   vdds   VDD    0.1

*--- Mode and trim code 8 ------------------------------------------------------------
Vsel  sel    0      PWL(0 0 {tvdd} 0 {tvdd+1u} {vdd})
Rsel  sel    RX_SEL 1k
Vt3   t3s    0      PWL(0 0 {tvdd} 0 {tvdd+1u} {vdd})
Rt3   t3s    T3     1k
Rt2   T2     0      1k
Rt1   T1     0      1k
Rt0   T0     0      1k
Iref  VDD    IREF   50u
Rref  IREF   0      10meg                                      ; the reference's output resistance

*--- Ports and load --------------------------------------------------------------------
Rport p      0      50
Cboard p     ANT    100p
Rtxp  TXIN   0      50
.include benches/mixer_load.sp
