* switchguard: top level of the ESD-protected 2.4 GHz receive front end, antenna pad to LNA output.
* Ports: ANT TXIN LNA_OUT RX_SEL TRIM0 TRIM1 TRIM2 TRIM3 IREF VDD VDDH VSS
* Instances and estimated wire loads only (the kit's cparasitic, which follows the capacitor corner). Wire estimates
* are hand figures for a core of about 400 um x 300 um with Metal3-5 routing at ~0.1 fF/um: they stand until the
* drawn core's extraction replaces them.
.subckt switchguard ANT TXIN LNA_OUT RX_SEL TRIM0 TRIM1 TRIM2 TRIM3 IREF VDD VDDH VSS
Xpant   ANT VSS pad                                            ; ANT bond pad, 60 fF, Q 20
Xptx    TXIN VSS pad                                           ; TXIN bond pad
Xsw     ANT RXN TXIN G_RXSER G_RXSH G_TXSER G_TXSH ESDBUS ESD_N VDDH VSS trsw
Xtrig   ANT ESDBUS ESD_N VDDH VSS esd_trig
Xclamp  VDDH ESDBUS VSS clamp
Xdrv    EN_RXSER EN_RXSH EN_TXSER EN_TXSH G_RXSER G_RXSH G_TXSER G_TXSH VDD VDDH VSS swdrv
Xctl    RX_SEL EN_RXSER EN_RXSH EN_TXSER EN_TXSH VDD VSS swctl
Xlna    RXN LNA_OUT VBIAS VCAS VDD VSS lna
Xbias   IREF TRIM0 TRIM1 TRIM2 TRIM3 VBIAS VCAS VDD VSS bias
* estimated wire loads
XWant   ANT VSS cparasitic c=40f                               ; pad to switch, 100 um of wide Metal5
XWrxn   RXN VSS cparasitic c=30f                               ; switch to LNA input, 80 um
XWtx    TXIN VSS cparasitic c=30f                              ; TXIN pad to the DC block
XWbus   ESDBUS VSS cparasitic c=40f                            ; ESD bus around the switch, trigger and clamp
XWesdn  ESD_N VSS cparasitic c=20f                             ; detector to the two pull-ups
XWgrs   G_RXSER VSS cparasitic c=20f                           ; driver to switch gate lines, 200 um each
XWgrh   G_RXSH VSS cparasitic c=20f
XWgts   G_TXSER VSS cparasitic c=20f
XWgth   G_TXSH VSS cparasitic c=20f
XWout   LNA_OUT VSS cparasitic c=20f                           ; LNA output to the mixer input
XWvb    VBIAS VSS cparasitic c=10f                             ; bias lines from the bias block
XWvc    VCAS VSS cparasitic c=10f
.ends switchguard
