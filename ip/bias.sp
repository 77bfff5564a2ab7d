*------------------------------------------------------------------------------
* bias.sp  LNA bias from a trimmed 1:5 replica loop
*------------------------------------------------------------------------------
.subckt bias IREF TRIM0 TRIM1 TRIM2 TRIM3 VBIAS VCAS VDD VSS

*--- Reference mirror, L 8u, two 1u fingers a unit -----------------------------
* Stacked diodes: every mirror drain sits at the mirror's own gate voltage, so
* the mirror stays saturated at 125 C, where its threshold falls to 0.1 V.
XMcn0   IREF   IREF   mgate  VSS  sg13_lv_nmos  w=87u    l=2u    ng=87  ; cascode diode
XMn0    mgate  mgate  VSS    VSS  sg13_lv_nmos  w=87u    l=8u    ng=87  ; input, 43.5 units
XMcb    PG     IREF   nb     VSS  sg13_lv_nmos  w=91u    l=2u    ng=91
XMnb    nb     mgate  VSS    VSS  sg13_lv_nmos  w=91u    l=8u    ng=91  ; base, 45.5 units

*--- Trim DAC, one instance a unit ---------------------------------------------
* A bit is switched at its units' gates, never in the drain path: an off drain
* switch leaked 0.4 uA into PG at ff_hot and took headroom from the cascode.
XMc0    PG     IREF   n0     VSS  sg13_lv_nmos  w=2u     l=2u    ng=2   ; bit 0, 1 unit
XMu0a   n0     g0     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XPass0  mgate  TRIM0  g0     VSS  sg13_lv_nmos  w=0.5u   l=2u    ng=1
XPull0  g0     off0   VSS    VSS  sg13_lv_nmos  w=0.5u   l=2u    ng=1
XInvp0  off0   TRIM0  VDD    VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
XInvn0  off0   TRIM0  VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1
XMc1    PG     IREF   n1     VSS  sg13_lv_nmos  w=4u     l=2u    ng=4   ; bit 1, 2 units
XMu1a   n1     g1     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XMu1b   n1     g1     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XPass1  mgate  TRIM1  g1     VSS  sg13_lv_nmos  w=0.5u   l=2u    ng=1
XPull1  g1     off1   VSS    VSS  sg13_lv_nmos  w=0.5u   l=2u    ng=1
XInvp1  off1   TRIM1  VDD    VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
XInvn1  off1   TRIM1  VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1
XMc2    PG     IREF   n2     VSS  sg13_lv_nmos  w=8u     l=2u    ng=8   ; bit 2, 4 units
XMu2a   n2     g2     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XMu2b   n2     g2     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XMu2c   n2     g2     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XMu2d   n2     g2     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XPass2  mgate  TRIM2  g2     VSS  sg13_lv_nmos  w=0.5u   l=2u    ng=1
XPull2  g2     off2   VSS    VSS  sg13_lv_nmos  w=0.5u   l=2u    ng=1
XInvp2  off2   TRIM2  VDD    VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
XInvn2  off2   TRIM2  VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1
XMc3    PG     IREF   n3     VSS  sg13_lv_nmos  w=16u    l=2u    ng=16  ; bit 3, 8 units
XMu3a   n3     g3     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XMu3b   n3     g3     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XMu3c   n3     g3     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XMu3d   n3     g3     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XMu3e   n3     g3     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XMu3f   n3     g3     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XMu3g   n3     g3     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XMu3h   n3     g3     VSS    VSS  sg13_lv_nmos  w=2u     l=8u    ng=2
XPass3  mgate  TRIM3  g3     VSS  sg13_lv_nmos  w=0.5u   l=2u    ng=1
XPull3  g3     off3   VSS    VSS  sg13_lv_nmos  w=0.5u   l=2u    ng=1
XInvp3  off3   TRIM3  VDD    VDD  sg13_lv_pmos  w=1u     l=0.13u ng=1
XInvn3  off3   TRIM3  VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u ng=1

*--- PMOS mirror, x17.125 ------------------------------------------------------
XMpr    PRd    PG     VDD    VDD  sg13_lv_pmos  w=80u    l=1u    ng=8   ; 61 uA at code 8
XMsh2   PG     G      PRd    PRd  sg13_lv_pmos  w=50u    l=0.5u  ng=10  ; holds PRd as Msh holds X
XMpo    X      PG     VDD    VDD  sg13_lv_pmos  w=1370u  l=1u    ng=137 ; 1.05 mA into X at code 8

*--- Replica, 1:5 of M1 and M2 -------------------------------------------------
* M1r is six instances of two fingers: the kit draws L once an instance, and
* one draw over a 1:10 replica's six fingers gave 3.1 % of current spread.
XM2r    X      VCAS   r1     VSS  sg13_lv_nmos  w=60u    l=0.13u ng=6
XM1r1   r1     VBIAS  sr     VSS  sg13_lv_nmos  w=20u    l=0.13u ng=2
XM1r2   r1     VBIAS  sr     VSS  sg13_lv_nmos  w=20u    l=0.13u ng=2
XM1r3   r1     VBIAS  sr     VSS  sg13_lv_nmos  w=20u    l=0.13u ng=2
XM1r4   r1     VBIAS  sr     VSS  sg13_lv_nmos  w=20u    l=0.13u ng=2
XM1r5   r1     VBIAS  sr     VSS  sg13_lv_nmos  w=20u    l=0.13u ng=2
XM1r6   r1     VBIAS  sr     VSS  sg13_lv_nmos  w=20u    l=0.13u ng=2
XRs     sr     VSS    VSS         rppd          w=104u   l=1u           ; 3.2 ohm, 5 x the Ls coil's loss

*--- Replica loop --------------------------------------------------------------
XMsh    VBIAS  G      X      X    sg13_lv_pmos  w=20u    l=0.5u  ng=4   ; passes the surplus to VBIAS
XMg     G      G      gs     gs   sg13_lv_pmos  w=10u    l=0.5u  ng=2   ; Msh's density at Is/2
XRg     VDD    gs     VSS         rppd          w=1u     l=80u          ; 21k: X at VDD - 0.25 V
XMng    G      mgate  VSS    VSS  sg13_lv_nmos  w=22u    l=8u    ng=22  ; Ig 12.6 uA
XMns    VBIAS  mgate  VSS    VSS  sg13_lv_nmos  w=46u    l=8u    ng=46  ; Is 26 uA
XCb     VBIAS  VSS                cap_cmim      w=82u    l=82u   m=2    ; 20 pF: integrating, RF ground

*--- Cascode gate of the replica -----------------------------------------------
XRc     VDD    VCAS   VSS         rppd          w=1u     l=80u          ; 20k feed, decoupled in the LNA
.ends bias
