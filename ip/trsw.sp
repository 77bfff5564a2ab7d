*-------------------------------------------------------------------------------
* trsw.sp  Series-shunt T/R switch with ESD pull-ups
*-------------------------------------------------------------------------------
.subckt trsw ANT RXN TXIN G_RXSER G_RXSH G_TXSER G_TXSH ESDBUS ESD_N VDDH VSS

* The switch devices are written one 10 um finger a copy, with the shared
* diffusion of a drawn row. As one device of many fingers the kit model gives
* the gate 35 ohm where the drawn gate has 0.3 ohm, and the switch lost half
* the TX loss and TX isolation that the drawn one does.

*--- RX branch ------------------------------------------------------------------
XMrxser  ANT      grs   RXN  VSS  sg13_hv_nmos  w=10u l=0.45u m=140 as=1.9p ad=1.9p ps=10.38u pd=10.38u  ; 1.4 mm, carries the zap saturated
XMrxsh   RXN      grh   VSS  VSS  sg13_hv_nmos  w=10u l=0.45u m=240 as=1.9p ad=1.9p ps=10.38u pd=10.38u  ; 2.4 mm, RXN under 0.7 V in a zap
XRgrs    G_RXSER  grs   VSS  rppd               w=1u     l=19.2u          ; Rg 5k
XRgrh    G_RXSH   grh   VSS  rppd               w=1u     l=19.2u          ; Rg 5k
* In TX the off series gate followed ANT's swing by half and rectified enough
* current to pull ANT below VSS at ff_hot, so the gate is held to RXN.
XCgs     grs      RXN   cap_cmim                w=18.3u  l=18.3u          ; 0.5 pF

*--- TX branch ------------------------------------------------------------------
XMtxser  TXN      gts   ANT  VSS  sg13_hv_nmos  w=10u l=0.45u m=80 as=1.9p ad=1.9p ps=10.38u pd=10.38u   ; 0.8 mm, least TX loss
XMtxsh   TXN      gth   VB   VSS  sg13_hv_nmos  w=10u l=0.45u m=6 as=1.9p ad=1.9p ps=10.38u pd=10.38u    ; 60u, 35 ohm to VB in RX
XRgts    G_TXSER  gts   VSS  rppd               w=1u     l=19.2u          ; Rg 5k
XRgth    G_TXSH   gth   VSS  rppd               w=1u     l=19.2u          ; Rg 5k
* The 60u shunt's small gate charged through its 205k far faster than the
* series gate discharged through 5k. A capacitor on the driver side of Rg
* slows the shunt's turn-on alone; its turn-off stays fast through the
* driver's NMOS.
XCgth    G_TXSH   VSS   cap_cmim                w=45u    l=45u            ; 3 pF
XCtx     TXIN     TXN   cap_cmim                w=73u    l=73u    m=4     ; 32 pF DC block

*--- RF bias --------------------------------------------------------------------
XRvbt    VDDH     VB    VSS  rhigh              w=0.5u   l=11.1u          ; 36k
XRvbb    VB       VSS   VSS  rhigh              w=0.5u   l=6.2u           ; 20k: VB 1.07 V at VDDH 3.0 V
XCvb     VB       VSS   cap_cmim                w=58u    l=58u    m=2     ; 10 pF, AC ground for the TX shunt
XRant    VB       ANT   VSS  rppd               w=1u     l=38.5u          ; 10k feed, 0.02 dB of NF

*--- ESD pull-ups -----------------------------------------------------------------
XMpurs   grs      ESD_N ESDBUS ESDBUS sg13_hv_pmos w=300u l=0.45u ng=30   ; both RX gates up within ns of a zap
XMpurh   grh      ESD_N ESDBUS ESDBUS sg13_hv_pmos w=300u l=0.45u ng=30
.ends trsw
