*-------------------------------------------------------------------------------
* clamp_extracted.sp  Drawn VDDH clamp with its wiring capacitance
*-------------------------------------------------------------------------------
* Wiring capacitance is Magic's extraction of build/layout/clamp.gds, summed per
* net pair and rounded to 0.1 fF. Pairs under 1 fF are left out. The rppd bodies'
* capacitance to the substrate is left to the rppd model, which carries it.
.subckt clamp VDDH ESDBUS VSS

*--- Clamp transistor: four rows of 50 fingers ----------------------------------
XMclamp0 VDDH gate VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMclamp1 VDDH gate VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMclamp2 VDDH gate VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMclamp3 VDDH gate VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50

*--- Detector supply ------------------------------------------------------------
XDh      VDET VDDH VSS diodevdd_2kv
XDb      VDET bf VSS diodevdd_2kv
XRb      ESDBUS bf VSS rppd w=1u l=19.2u
XCvdet   VDET VSS cap_cmim w=41u l=41u

*--- Detector: Rdet and Cdet each in two pieces ---------------------------------
XRdetA   VDET rdet_mid VSS rppd w=0.5u l=97u
XRdetB   rdet_mid rcc VSS rppd w=0.5u l=97u
XCdet1   rcc VSS cap_cmim w=41u l=41u
XCdet2   rcc VSS cap_cmim w=41u l=41u

*--- Inverters and gate driver --------------------------------------------------
XMp1     a rcc VDET VDET sg13_hv_pmos w=4u l=0.45u
XMn1     a rcc VSS VSS sg13_hv_nmos w=8u l=0.45u
XMp2     b a VDET VDET sg13_hv_pmos w=20u l=0.45u ng=2
XMn2     b a VSS VSS sg13_hv_nmos w=10u l=0.45u
XMp3     gate b VDET VDET sg13_hv_pmos w=200u l=0.45u ng=20

*--- Gate pull-down: four pieces ------------------------------------------------
XRgpdA   VSS rgpd_m1 VSS rppd w=0.5u l=97u
XRgpdB   rgpd_m1 rgpd_m2 VSS rppd w=0.5u l=97u
XRgpdC   rgpd_m2 rgpd_m3 VSS rppd w=0.5u l=97u
XRgpdD   rgpd_m3 gate VSS rppd w=0.5u l=97u

*--- Wiring --------------------------------------------------------------------
Cw0      VDDH  VSS   413.6f
Cw1      gate  VSS   233.0f
Cw2      gate  VDDH  76.2f
Cw3      gate  VDET  39.8f
Cw4      VDET  VSS   38.9f
Cw5      rcc   VSS   26.2f
Cw6      b     VDET  21.0f
Cw7      bf    VDET  11.1f
Cw8      VDDH  VDET  10.0f
Cw9      b     gate  7.6f
Cw10     bf    VSS   4.8f
Cw11     b     VSS   4.3f
Cw12     a     VDET  4.1f
Cw13     a     VSS   3.9f
Cw14     rcc   VDET  3.7f
Cw15     a     b     2.3f
Cw16     rcc   gate  2.0f
Cw17     a     rcc   1.5f
.ends clamp
