*-------------------------------------------------------------------------------
* swdrv.sp  Switch gate drivers on VDDH with a VDD-low safe state
*-------------------------------------------------------------------------------
.subckt swdrv EN_RXSER EN_RXSH EN_TXSER EN_TXSH G_RXSER G_RXSH G_TXSER G_TXSH VDD VDDH VSS

*--- VDD-present detector, PDN high while VDD is missing ---------------------------
XMdn   pdr  VDD  VSS   VSS   sg13_hv_nmos  w=1u     l=1u       ; 20 uA at 1.08 V, ss, -40 C
XMdp   pdr  VSS  VDDH  VDDH  sg13_hv_pmos  w=0.45u  l=20u      ; 2.2 uA pull-up, the static current
XMd1n  pd   pdr  VSS   VSS   sg13_hv_nmos  w=0.6u   l=0.45u
XMd1p  pd   pdr  VDDH  VDDH  sg13_hv_pmos  w=0.6u   l=0.45u
XMd2n  PDN  pd   VSS   VSS   sg13_hv_nmos  w=1u     l=0.45u
XMd2p  PDN  pd   VDDH  VDDH  sg13_hv_pmos  w=2u     l=0.45u

*--- Channels: series forced off, shunts forced on -----------------------------------
* The RX series turns on through 400k. With 200k it crossed 0.4 V before the
* RX shunt had fallen below it at ff_hot.
Xrs  EN_RXSER  G_RXSER  VSS  PDN  VDD  VDDH  VSS  swdrv_ch  lup=778u
Xrh  EN_RXSH   G_RXSH   PDN  VSS  VDD  VDDH  VSS  swdrv_ch
Xts  EN_TXSER  G_TXSER  VSS  PDN  VDD  VDDH  VSS  swdrv_ch
Xth  EN_TXSH   G_TXSH   PDN  VSS  VDD  VDDH  VSS  swdrv_ch
.ends swdrv

*-------------------------------------------------------------------------------
* One channel: G follows EN on VDDH; FA high forces G high, FB high forces it low
*-------------------------------------------------------------------------------
.subckt swdrv_ch EN G FA FB VDD VDDH VSS lup=389u

*--- Input inverters on VDD -----------------------------------------------------
XMi1n  enb  EN   VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u
XMi1p  enb  EN   VDD   VDD   sg13_lv_pmos  w=1u     l=0.13u
XMi2n  enp  enb  VSS   VSS   sg13_lv_nmos  w=0.5u   l=0.13u
XMi2p  enp  enb  VDD   VDD   sg13_lv_pmos  w=1u     l=0.13u

*--- Level shifter ----------------------------------------------------------------
XMn1   a    enp  VSS   VSS   sg13_hv_nmos  w=2u     l=0.45u    ; 78 uA at 1.08 V, ss, -40 C
XMn2   b    enb  VSS   VSS   sg13_hv_nmos  w=2u     l=0.45u
XMfa   a    FA   VSS   VSS   sg13_hv_nmos  w=2u     l=0.45u    ; safe-state force, as strong as an input
XMfb   b    FB   VSS   VSS   sg13_hv_nmos  w=2u     l=0.45u
XMp1   a    b    VDDH  VDDH  sg13_hv_pmos  w=0.45u  l=2u       ; a third of an input NMOS
XMp2   b    a    VDDH  VDDH  sg13_hv_pmos  w=0.45u  l=2u

*--- Output stage -----------------------------------------------------------------
XMbn   c    b    VSS   VSS   sg13_hv_nmos  w=1u     l=0.45u
XMbp   c    b    VDDH  VDDH  sg13_hv_pmos  w=2u     l=0.45u
XMon   G    c    VSS   VSS   sg13_hv_nmos  w=10u    l=0.45u  ng=2  ; turn-off, 0.13 to 0.19k against Rg 5k
XMop   x    c    VDDH  VDDH  sg13_hv_pmos  w=2u     l=0.45u
* Turn-on through Rup, 40 or 80 times Rg, sets break-before-make by a resistor
* ratio. It also limits what a zap pushes from a pulled-up gate into VDDH.
XRup   x    G    VSS   rppd                w=0.5u   l={lup}    ; 200k, or 400k
.ends swdrv_ch
