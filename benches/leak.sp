leak: clamp and trigger leakage from VDDH in operation, settled transient
*-------------------------------------------------------------------------------
* leak.sp  Clamp and trigger leakage at the corner's VDDH
*-------------------------------------------------------------------------------
* The pull-ups in trsw hang on ESDBUS, so their off current counts in the
* trigger's share. The switch's own VB divider has a source of its own.

*--- Blocks on separate VDDH sources ---------------------------------------------------
Vhtrig VHT     0       {vddh}
Vhcl   VHC     0       {vddh}
Vhsw   VHS     0       {vddh}
Xtrig  ANT     ESDBUS  ESD_N   VHT   0    esd_trig
Xcl    VHC     ESDBUS  0       clamp
Xsw    ANT  RXN  TXIN  G_RXSER  G_RXSH  G_TXSER  G_TXSH  ESDBUS  ESD_N  VHS  0  trsw
Xpad   ANT     0       pad
Xpadtx TXIN    0       pad
Rtx    TXIN    0       50

*--- Gates in RX mode ---------------------------------------------------------------
Vgrs   grs_s   0       {vddh}
Rgrs   grs_s   G_RXSER 100
Vgrh   grh_s   0       0
Rgrh   grh_s   G_RXSH  100
Vgts   gts_s   0       0
Rgts   gts_s   G_TXSER 100
Vgth   gth_s   0       {vddh}
Rgth   gth_s   G_TXSH  100

.control
* 40 detector time constants, read over the last 2 us
tran 10n 20u 0 100n
meas tran itrig avg i(Vhtrig) from=18u to=20u
meas tran iclamp avg i(Vhcl) from=18u to=20u
meas tran vbus find v(esdbus) at=20u
meas tran vant find v(ant) at=20u
meas tran vgate find v(xcl.gate) at=20u
let leak_trig_ua = -itrig * 1e6
let leak_clamp_ua = -iclamp * 1e6
let leak_ua = leak_trig_ua + leak_clamp_ua
let trig_margin_v = vbus - vant
print leak_ua leak_trig_ua leak_clamp_ua trig_margin_v
.endc
.end
