*-------------------------------------------------------------------------------
* clamp.sp  VDDH rail clamp with RC-inverter detector
*-------------------------------------------------------------------------------
.subckt clamp VDDH ESDBUS VSS

*--- Clamp ----------------------------------------------------------------------
XMclamp VDDH gate VSS VSS sg13_hv_nmos w=2000u l=0.45u ng=200 ; 4.6 pF gate, 0.3 uA off at ff_hot, so L stays 0.45u

*--- Detector on VDET, tau 0.5 us -----------------------------------------------
XDh     VDET VDDH VSS diodevdd_2kv                         ; VDDH -> VDET (ports VDD PAD VSS): no path back into the rail
XDb     VDET bf VSS diodevdd_2kv                           ; ESDBUS -> VDET: the bus never charges VDDH through VDET
XRb     ESDBUS bf VSS rppd w=1u l=19.2u                    ; 5k: the driver draws under 1 mA from the bus
XCvdet  VDET VSS cap_cmim w=41u l=41u                      ; 2.5 pF local reservoir for inv3 while VDET is fed through 5k
XRdet   VDET rcc VSS rppd w=0.5u l=194u                    ; 100k detector resistor
XCdet   rcc VSS cap_cmim w=41u l=41u m=2                   ; 5.0 pF detector capacitor, tau 0.5 us
XMp1    a rcc VDET VDET sg13_hv_pmos w=4u l=0.45u          ; weak: inv1 favours a low while VDET ramps
XMn1    a rcc VSS VSS sg13_hv_nmos w=8u l=0.45u            ; strong: a low in operation
XMp2    b a VDET VDET sg13_hv_pmos w=20u l=0.45u ng=2      ; b high in operation holds the gate low
XMn2    b a VSS VSS sg13_hv_nmos w=10u l=0.45u

*--- Gate driver ----------------------------------------------------------------
* The last stage has no NMOS. When the detector lets go, 0.2 to 0.4 us into a
* zap, the gate falls through Rgpd alone over about 1 us, so the clamp still
* carries the zap's tail. A 100u NMOS there cut it off in ns and VDDH rose to 10 V.
XMp3    gate b VDET VDET sg13_hv_pmos w=200u l=0.45u ng=20  ; lifts 4.6 pF to VDET in ~5 ns in a rail zap
XRgpd   gate VSS VSS rppd w=0.5u l=388u                    ; 200k: 0.9 us with the gate, 40 mV on a 10 us ramp
.ends clamp
