*-------------------------------------------------------------------------------
* switchguard.sp  ESD-protected 2.4 GHz receive front end, top level
*-------------------------------------------------------------------------------
.subckt switchguard ANT TXIN LNA_OUT RX_SEL TRIM0 TRIM1 TRIM2 TRIM3 IREF VDD VDDH VSS

*--- Pads ----------------------------------------------------------------------
Xpant   ANT    VSS    pad
Xptx    TXIN   VSS    pad

*--- Antenna coil ---------------------------------------------------------------
* Resonates the off switch capacitance on ANT in both modes, behind a DC block
* because ANT sits at VB.
XLant   ANT    lant   coil       l=3n                         ; 3 nH, Q 12
XCant   lant   VSS    cap_cmim   w=82u  l=82u  m=2            ; 20 pF block

*--- Core ----------------------------------------------------------------------
Xsw     ant_sw RXN    txin_sw G_RXSER G_RXSH G_TXSER G_TXSH ESDBUS ESD_N VDDH vss_sw trsw
Xtrig   ant_sw ESDBUS ESD_N   VDDH    VSS    esd_trig
Xclamp  VDDH   ESDBUS VSS     clamp
Xdrv    EN_RXSER EN_RXSH EN_TXSER EN_TXSH G_RXSER G_RXSH G_TXSER G_TXSH VDD VDDH VSS swdrv
Xctl    RX_SEL EN_RXSER EN_RXSH EN_TXSER EN_TXSH VDD VSS swctl

*--- Receiver ------------------------------------------------------------------
Xlna    RXN    LNA_OUT VBIAS  VCAS   VDD    VSS    lna
Xbias   IREF   TRIM0  TRIM1  TRIM2  TRIM3  VBIAS  VCAS   VDD    VSS    bias

*--- Metal resistance ------------------------------------------------------------
* Magic extracts capacitance only, so the zap and TX paths carry their metal
* resistance here: the drawn switch's straps from their widths, plus the
* routes to the pads, which are not drawn (TopMetal2, 30 um wide).
Rmant   ANT    ant_sw  0.04                                   ; pad route, 100 um
Rmvss   vss_sw VSS     0.17                                   ; switch 0.043 + 0.081, VSS pad route 0.04
Rmtx    TXIN   txin_sw 0.16                                   ; switch 0.120, TXIN pad route 0.04

*--- Routes between blocks, not drawn ----------------------------------------------
XWant   ANT      VSS  cparasitic  c=40f                       ; pad to switch, 100 um
XWrxn   RXN      VSS  cparasitic  c=30f                       ; switch to LNA input, 80 um
XWtx    TXIN     VSS  cparasitic  c=30f                       ; TXIN pad to the DC block
XWbus   ESDBUS   VSS  cparasitic  c=40f
XWesdn  ESD_N    VSS  cparasitic  c=20f
XWgrs   G_RXSER  VSS  cparasitic  c=20f                       ; driver to switch, 200 um each
XWgrh   G_RXSH   VSS  cparasitic  c=20f
XWgts   G_TXSER  VSS  cparasitic  c=20f
XWgth   G_TXSH   VSS  cparasitic  c=20f
XWout   LNA_OUT  VSS  cparasitic  c=20f
XWvb    VBIAS    VSS  cparasitic  c=10f
XWvc    VCAS     VSS  cparasitic  c=10f
.ends switchguard
