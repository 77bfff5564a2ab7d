*-------------------------------------------------------------------------------
* bias.sp  LNA bias from a trimmed 1:10 replica loop
*-------------------------------------------------------------------------------
.subckt bias IREF TRIM0 TRIM1 TRIM2 TRIM3 VBIAS VCAS VDD VSS

*--- Reference mirror, L 16u, two 0.5u fingers a unit --------------------------
* The cascode gates sit on IREF itself, Rcas above the mirror gate. A cascode
* bias made from the PMOS mirror formed a second, dead state and a loop that
* defeated the operating-point search at ss_cold.
XRcas   IREF   mgate  VSS    rppd          w=1u     l=8u              ; 2.3k: mirror drains at 0.23 V
XMn0    n0d    mgate  VSS    VSS  sg13_lv_nmos  w=43.5u  l=16u  ng=87  ; input, 43.5 units
XMcn0   mgate  IREF   n0d    VSS  sg13_lv_nmos  w=43.5u  l=2u   ng=87
XMnb    nb     mgate  VSS    VSS  sg13_lv_nmos  w=38.5u  l=16u  ng=77  ; base, 38.5 units
XMcb    PG     IREF   nb     VSS  sg13_lv_nmos  w=38.5u  l=2u   ng=77

*--- Trim DAC, one instance a unit ---------------------------------------------
XMu0a   n0     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2   ; bit 0, 1 unit
XMc0    c0     IREF   n0     VSS  sg13_lv_nmos  w=1u     l=2u   ng=2
XS0     PG     TRIM0  c0     VSS  sg13_lv_nmos  w=2u     l=0.5u ng=1   ; L 0.5u, low leakage at 125 C
XMu1a   n1     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2   ; bit 1, 2 units
XMu1b   n1     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2
XMc1    c1     IREF   n1     VSS  sg13_lv_nmos  w=2u     l=2u   ng=4
XS1     PG     TRIM1  c1     VSS  sg13_lv_nmos  w=4u     l=0.5u ng=2
XMu2a   n2     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2   ; bit 2, 4 units
XMu2b   n2     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2
XMu2c   n2     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2
XMu2d   n2     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2
XMc2    c2     IREF   n2     VSS  sg13_lv_nmos  w=4u     l=2u   ng=8
XS2     PG     TRIM2  c2     VSS  sg13_lv_nmos  w=8u     l=0.5u ng=4
XMu3a   n3     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2   ; bit 3, 8 units
XMu3b   n3     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2
XMu3c   n3     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2
XMu3d   n3     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2
XMu3e   n3     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2
XMu3f   n3     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2
XMu3g   n3     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2
XMu3h   n3     mgate  VSS    VSS  sg13_lv_nmos  w=1u     l=16u  ng=2
XMc3    c3     IREF   n3     VSS  sg13_lv_nmos  w=8u     l=2u   ng=16
XS3     PG     TRIM3  c3     VSS  sg13_lv_nmos  w=16u    l=0.5u ng=8

*--- PMOS mirror, x9.75 ---------------------------------------------------------
XMpr    PRd    PG     VDD    VDD  sg13_lv_pmos  w=40u    l=1u   ng=4   ; 54 uA at code 8
XMsh2   PG     G      PRd    PRd  sg13_lv_pmos  w=40u    l=0.5u ng=8   ; holds PRd as Msh holds X
XMpo    X      PG     VDD    VDD  sg13_lv_pmos  w=390u   l=1u   ng=39  ; 0.52 mA into X at code 8

*--- Replica, 1:10 of M1 and M2 -------------------------------------------------
XM2r    X      VCAS   r1     VSS  sg13_lv_nmos  w=30u    l=0.13u ng=3
XM1r    r1     VBIAS  sr     VSS  sg13_lv_nmos  w=60u    l=0.13u ng=6
XRs     sr     VSS    VSS    rppd          w=52u    l=1u              ; 6.4 ohm, 10 x the Ls coil's loss

*--- Replica loop ---------------------------------------------------------------
XMsh    VBIAS  G      X      X    sg13_lv_pmos  w=20u    l=0.5u ng=4   ; passes the surplus to VBIAS
XMg     G      G      gs     gs   sg13_lv_pmos  w=10u    l=0.5u ng=2   ; Msh's density at Is/2
XRg     VDD    gs     VSS    rppd          w=1u     l=80u             ; 21k: X at VDD - 0.25 V
XMng    gc     mgate  VSS    VSS  sg13_lv_nmos  w=11u    l=16u  ng=22  ; Ig 12.6 uA
XMcg    G      IREF   gc     VSS  sg13_lv_nmos  w=11u    l=2u   ng=22
XMns    sc     mgate  VSS    VSS  sg13_lv_nmos  w=22u    l=16u  ng=44  ; Is 25 uA
XMcs    VBIAS  IREF   sc     VSS  sg13_lv_nmos  w=22u    l=2u   ng=44
XCb     VBIAS  VSS    cap_cmim             w=82u    l=82u  m=2       ; 20 pF: integrating, RF ground

*--- Cascode gate of the replica ------------------------------------------------
XRc     VDD    VCAS   VSS    rppd          w=1u     l=80u             ; 20k feed, decoupled in the LNA
.ends bias
