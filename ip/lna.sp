*-------------------------------------------------------------------------------
* lna.sp  Inductively degenerated cascode LNA, 2.44 GHz
*-------------------------------------------------------------------------------
.subckt lna RXN LNA_OUT VBIAS VCAS VDD VSS

*--- Input match ------------------------------------------------------------------
XCc    RXN      a      cap_cmim               w=80u  l=80u              ; 10 pF block, RXN at VB in RX
XLg    a        g      coil                   l=6n                      ; resonates Cgs, Cc and the source
XRb    VBIAS    g      VSS   rppd             w=1u   l=40u              ; 10k feed, under 0.1 dB of NF
* M1 is two halves, each with its own L draw, which the kit makes once an
* instance. More instances add the kit's outer fringe once each: thirty cost 1.3 dB.
XM1a   d1       g      s     VSS  sg13_lv_nmos  w=300u  l=0.13u  ng=30  ; 5 mA in all, Cgs 0.7 pF
XM1b   d1       g      s     VSS  sg13_lv_nmos  w=300u  l=0.13u  ng=30
XLs    s        VSS    coil                   l=0.5n                    ; gm Ls / Cgs near 35 ohm

*--- Cascode and tank -------------------------------------------------------------
XM2    LNA_OUT  VCAS   d1    VSS  sg13_lv_nmos  w=300u  l=0.13u  ng=30
XCcas  VCAS     VSS    cap_cmim               w=40u  l=40u              ; 2.4 pF, AC ground
XLd    VDD      LNA_OUT coil                  l=2n
XCt    LNA_OUT  VSS    cap_cmim               w=33u  l=33u              ; 1.6 pF with M2 and the mixer: 2.44 GHz
* The tank's loaded Q is held near 5 so that the capacitor corners (10 %)
* detune it by under 1 dB.
XRq    VDD      LNA_OUT VSS  rppd             w=4u   l=4u               ; 270 ohm
.ends lna
