* lna: inductively degenerated cascode LNA, sg13_lv, 2.44 GHz. RXN (from the RX series of trsw) -> LNA_OUT.
* Ports: RXN LNA_OUT VBIAS VCAS VDD VSS
*   RXN --Cc--Lg--M1 gate; M1 source --Ls-- VSS; M2 cascode (gate VCAS, decoupled); tank Ld || Ct || Rq at VDD.
* Equations that set the sizes (hand first cut, then tuned on benches/lna_rx.sp at tt):
*   Rin = gm1*Ls/Cgs ; the source seen from RXN back through the on switch is about 34.7 - j13.1 ohm at 2.44 GHz
*   (hand .ac run of trsw + pad + 50 ohm port in RX mode, tt), so Rin ~ 35 ohm and Lg resonates Cgs, Cc and +j13.
*   sg13_lv_nmos L=0.13u at 8.3 uA/um (tt .op/.ac run): gm/W 0.11 mS/um, Cgg 1.13 fF/um, fT 16 GHz.
*   M1 600u at 5 mA: gm ~ 67 mS, Cgg ~ 0.68 pF, so w*(Lg+Ls) = 1/(w*Cgg) + 1/(w*Cc) + 13 ~ 100 ohm -> ~6.5 nH.
*   Tank: Ld = 2 nH (w*Ld = 30.7 ohm, Rp = Q*w*Ld = 368 ohm at Q = 12) with Rq ~ 260 ohm in parallel gives a
*   loaded Q near 5 (F7): a +-10 % cmim shift moves f0 by ~4 %, 1/sqrt(1+(2*5*0.04)^2) = -0.7 dB.
.subckt lna RXN LNA_OUT VBIAS VCAS VDD VSS
XCc   RXN a cap_cmim w=80u l=80u                      ; Cc ~10 pF DC block (RXN at VB ~1 V in RX, 0 V in TX): -j6.5 ohm
XLg   a g coil l=6n                                   ; Lg: resonates Cgs+Cc with the source's -j13 (s11 < -13 dB, tt bench)
XRb   VBIAS g VSS rppd w=1u l=40u                     ; ~10k bias feed: >> |Zin| so it costs < 0.1 dB of NF
XM1   d1 g s VSS sg13_lv_nmos w=600u l=0.13u ng=60    ; 60 unit fingers of 10u: 5 mA at ~8 uA/um, Cgs ~0.7 pF
XLs   s VSS coil l=0.5n                               ; Ls: gm*Ls/Cgs ~ 35 ohm real input (tuned on the bench)
XM2   LNA_OUT VCAS d1 VSS sg13_lv_nmos w=300u l=0.13u ng=30 ; cascode, 30 unit fingers of 10u: isolates Cgd1
XCcas VCAS VSS cap_cmim w=40u l=40u                   ; ~2.4 pF: VCAS AC ground at M2's gate (-j27 ohm vs its 20k feed)
XLd   VDD LNA_OUT coil l=2n                           ; Ld 2 nH, Q 12
XCt   LNA_OUT VSS cap_cmim w=33u l=33u                ; Ct ~1.6 pF + M2 drain and mixer load -> f0 2.44 GHz
XRq   VDD LNA_OUT VSS rppd w=4u l=4u                  ; ~270 ohm: loaded Q ~5 so cmim +-10 % detunes < 1 dB (F7)
.ends lna
