* trsw: series-shunt SPDT antenna switch in sg13_hv with the ESD pull-ups of the switch-carries-the-zap technique.
* Ports: ANT RXN TXIN G_RXSER G_RXSH G_TXSER G_TXSH ESDBUS ESD_N VDDH VSS
*   RX path ANT -> Mrxser -> RXN (Mrxsh shunts RXN to VSS in TX); TX path: port TXIN -> Ctx -> inner node TXN ->
*   Mtxser -> ANT
*   (Mtxsh shunts TXN to the decoupled VB node in RX). ANT and TXN sit at VB ~ 1.0 V (VDDH * 20k/66k) so the
*   8 dBm tone (0.79 V peak) never takes a drain below VSS (finding F4).
* Sizes (hand figures from tt operating-point and AC runs of lone devices at 27 C, not kept):
*   sg13_hv_nmos L=0.45u: Ron*W = 2.0 kohm*um at VGS = 2.3 V (gate 3.3 V, source at VB 1.0 V); gate capacitance
*   2.3 fF/um when on; off drain capacitance 0.39 fF/um; saturation current 0.35 mA/um at VGS = 2.5 V.
*   RX series: a zap of 0.67 A must pass in saturation (its gate is at most ANT minus a diode drop, F2). Its off
*   capacitance sets much of the TX loss: tx bench at tt, with a 1 pF-per-1.4 mm gate-source capacitor:
*   1.4 mm 1.54 dB, 1.2 mm 1.46 dB, 1.0 mm 1.38 dB (the plan's 2 mm: 1.56 dB without that capacitor). 1.0 mm needs
*   more gate drive in a zap, which the larger shunt pays back by holding RXN low: ANT peaks at 5.31 V at ss_hot
*   (hbm bench; 4.90 V with 1.2 mm, 4.73 V with 1.4 mm and a 2 mm shunt).
*   RX shunt: carries the zap in triode to VSS; 2.4 mm holds RXN below 1 V at 0.64 A (hbm bench).
*   Rg = 5k >> 1/(w*Cg) = 1/(2*pi*2.44G*2.3p) = 28 ohm keeps every gate AC-floating (gate follows the channel).
.subckt trsw ANT RXN TXIN G_RXSER G_RXSH G_TXSER G_TXSH ESDBUS ESD_N VDDH VSS
* --- RX branch
XMrxser ANT grs RXN VSS sg13_hv_nmos w=1100u l=0.45u ng=110 ; Ron ~2.0 ohm in RX; carries the zap saturated (F2)
XMrxsh  RXN grh VSS VSS sg13_hv_nmos w=2400u l=0.45u ng=240 ; zap path RXN -> VSS in triode (F3); ~0.9 pF on RXN in RX
XRgrs   G_RXSER grs VSS rppd w=1u l=19.2u                   ; Rg 5k: AC-floating gate, 2.3 pF + 0.5 pF -> tau 14 ns
XCgs    grs RXN cap_cmim w=18.3u l=18.3u                    ; 0.5 pF gate-source: in TX the off series' floating gate
*                                                             followed ANT's swing by half (Vgs peak 0.31 V) and it
*                                                             rectified 28 uA at ff_hot, pulling ANT's DC below 0 V
*                                                             (tx bench, 1.4 mm, no capacitor); 0.7 pF on 1.0 mm gave
*                                                             1.5 uA at ff_hot, 0.5 pF 2.0 uA (trough 0.39 V) for less
*                                                             TX loss. In RX the gate follows the channel: no load.
XRgrh   G_RXSH  grh VSS rppd w=1u l=19.2u                   ; Rg 5k, 5.5 pF -> tau 28 ns
* --- TX branch
XMtxser TXN gts ANT VSS sg13_hv_nmos w=2400u l=0.45u ng=240 ; Ron ~1.1 ohm: at tt its width is no lever (600u to 1400u
*                                                             within 0.01 dB), at ss_hot it is: tx bench 1.65 / 1.56 /
*                                                             1.53 / 1.51 dB at 0.6 / 1.0 / 1.4 / 2.0 mm (16 pF block);
*                                                             its off junctions on ANT cost RX NF in RX (rx at tt:
*                                                             3.09 / 3.29 / 3.43 dB at 0.6 / 1.4 / 2.0 mm)
XMtxsh  TXN gth VB  VSS sg13_hv_nmos w=60u l=0.45u ng=6   ; ~20 ohm from TXN to the decoupled VB in RX (F4)
XRgts   G_TXSER gts VSS rppd w=1u l=19.2u                   ; Rg 5k, 4.1 pF -> tau 21 ns
XRgth   G_TXSH  gth VSS rppd w=1u l=19.2u                   ; Rg 5k
XCtx    TXIN TXN cap_cmim w=73u l=73u m=4                   ; TXIN DC block 32 pF (F4): 4 pF cost 0.35 dB of TX loss
*                                                             against ANT's shunt capacitance (AC run at tt); with the
*                                                             1.8 mm series, 32 pF and the 0.5 pF gate-source capacitor
*                                                             the tx bench gives 1.46 dB at ss_hot (1.53 dB at 1.4 mm,
*                                                             16 pF, 0.7 pF), for 0.3 dB of RX NF at tt (3.38 dB)
* --- RF bias: VB = VDDH * 20k / 66k = 1.0 V at 3.3 V (0.91 V at 3.0 V), 50 uA (0.17 mW) from VDDH.
*     ANT's DC node carries ~110 pF in RX (the board's 100 pF, the LNA's 10 pF Cc) and ~134 pF in TX (the board's
*     and the 32 pF TX block), charged through the feed and the divider's Thevenin resistance: 10k + 14k gives
*     tau = 2.6 us in RX and 3.2 us in TX (main bench: ANT's level in each window). The plan's 230k/100k divider and 20k feed gave 11 us: ANT was still at 0.80 V 12 us after
*     power-up (main bench, tt).
XRvbt   VDDH VB VSS rhigh w=0.5u l=11.1u                    ; 36k top of the VB divider: VB 1.07 V at VDDH 3.0 V
XRvbb   VB VSS VSS rhigh w=0.5u l=6.2u                      ; 20k bottom of the VB divider
XCvb    VB VSS cap_cmim w=58u l=58u m=2                     ; 10 pF: VB is AC ground for the on TX shunt (6.5 ohm)
XRant   VB ANT VSS rppd w=1u l=38.5u                        ; 10k: ANT bias feed, 200 x 50 ohm: 0.02 dB of NF
* --- ESD pull-ups: during a zap ESD_N is low and ESDBUS ~ ANT - 1 V, so both RX gates rise and the zap flows
*     ANT -> RX series -> RXN -> RX shunt -> VSS. Off in operation (ESD_N = ESDBUS).
XMpurs  grs ESD_N ESDBUS ESDBUS sg13_hv_pmos w=300u l=0.45u ng=30 ; pulls both RX gates up within ns of a zap (hbm bench prints them)
XMpurh  grh ESD_N ESDBUS ESDBUS sg13_hv_pmos w=300u l=0.45u ng=30 ; (same)
.ends trsw
