*-------------------------------------------------------------------------------
* esd_trig.sp  Trigger diode, ESD bus and RC-inverter detector
*-------------------------------------------------------------------------------
.subckt esd_trig ANT ESDBUS ESD_N VDDH VSS

*--- Trigger and bus ------------------------------------------------------------
* The kit's dpantenna is fitted for reverse bias only (8 kohm forward at this
* size), so the trigger is the forward-modelled P+/NWell ESD diode.
XDtrig  ESDBUS  ANT    VSS     diodevdd_2kv                       ; 8 ohm, 30 fF on ANT
XCbus   ESDBUS  VSS    cap_cmim               w=58u   l=58u  m=2  ; 10 pF, the first ns' charge
XRbus   VDDH    ESDBUS VSS     rppd           w=0.5u  l=388u      ; 200k, bus at VDDH in operation

*--- Detector, tau 0.5 us -------------------------------------------------------
XRdet   ESDBUS  rcd    VSS     rppd           w=0.5u  l=194u      ; 100k
XCdet   rcd     VSS    cap_cmim               w=41u   l=41u  m=2  ; 5 pF

*--- Inverters on the bus --------------------------------------------------------
XMp1    x       rcd    ESDBUS  ESDBUS  sg13_hv_pmos  w=20u  l=0.45u  ng=2  ; lifts inv2's gate within the bus rise
XMn1    x       rcd    VSS     VSS     sg13_hv_nmos  w=4u   l=0.45u
XMn2    ESD_N   x      VSS     VSS     sg13_hv_nmos  w=40u  l=0.45u  ng=4  ; beats the pull-ups' gate coupling
XMp2    ESD_N   x      ESDBUS  ESDBUS  sg13_hv_pmos  w=10u  l=0.45u
* Without it the pull-ups' gate coupling lifted ESD_N to 1.4 V 0.75 ns into
* the zap, before x was up.
XCesdn  ESD_N   VSS    cap_cmim               w=25.8u l=25.8u m=2 ; 2 pF
.ends esd_trig
