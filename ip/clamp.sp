* clamp: VDDH rail clamp, a large sg13_hv NMOS with an RC-inverter detector on its own supply VDET.
* Ports: VDDH ESDBUS VSS.   Inner node `gate` is the clamp gate (benches probe it).
*   VDET is fed from VDDH through a diode and from ESDBUS through a diode and 5k (finding F11): the bus never
*   charges the rail through the detector, and the clamp's driver cannot rob the bus in the first nanoseconds.
*   A fast rise of VDET leaves rcc low: inv1 -> a high, inv2 -> b low, inv3 -> gate high, clamp on. In operation
*   rcc = VDET and the gate sits at VSS.
* Sizes (lone-device runs, not kept, and the tt/ff benches):
*   detector tau = 100k * 5.0 pF = 0.5 us: a 10 us ramp to 3.6 V leaves rcc only 0.18 V behind VDET.
*   Mclamp off leakage at ff, 125 C, 3.6 V: 0.13 nA/um at L 0.45u -> 0.26 uA for 2000u (budget 1.0 uA, F10);
*   leak bench at ff_hot: clamp 0.27 uA, so L stays at 0.45u (L 0.6u would give 0.026 nA/um).
*   Early in a VDDH ramp VDET is below Vt and the chain is off: without Rgpd the drain's overlap capacitance lifted
*   the floating gate to 0.32 V (tt, 10 us ramp to 3.3 V, a block-level ramp deck). Rgpd 100k holds it: Cgd ~0.6 pF x
*   0.36 V/us = 0.2 uA -> 20 mV; in a zap it costs inv3 only 35 uA.
.subckt clamp VDDH ESDBUS VSS
XMclamp VDDH gate VSS VSS sg13_hv_nmos w=2000u l=0.45u ng=200 ; ~4.6 pF gate; 0.26 uA off at ff 125 C 3.6 V (F10)
XDh     VDET VDDH VSS diodevdd_2kv                         ; VDDH -> VDET (ports VDD PAD VSS): no path back into the rail
XDb     VDET bf VSS diodevdd_2kv                           ; ESDBUS -> VDET: the bus never charges VDDH through VDET
XRb     ESDBUS bf VSS rppd w=1u l=19.2u                    ; 5k: the clamp's driver draws < 1 mA from the bus (F11)
XCvdet  VDET VSS cap_cmim w=41u l=41u                      ; 2.5 pF local reservoir for inv3 while VDET is fed through 5k
XRdet   VDET rcc VSS rppd w=0.5u l=194u                    ; 100k detector resistor
XCdet   rcc VSS cap_cmim w=41u l=41u m=2                   ; 5.0 pF detector capacitor, tau 0.5 us
XMp1    a rcc VDET VDET sg13_hv_pmos w=4u l=0.45u          ; weak: inv1 favours a low while VDET ramps
XMn1    a rcc VSS VSS sg13_hv_nmos w=8u l=0.45u            ; strong: a low in operation
XMp2    b a VDET VDET sg13_hv_pmos w=20u l=0.45u ng=2      ; b high in operation holds the gate low
XMn2    b a VSS VSS sg13_hv_nmos w=10u l=0.45u
XMp3    gate b VDET VDET sg13_hv_pmos w=200u l=0.45u ng=20  ; lifts 4.6 pF to VDET in ~5 ns in a rail zap
XMn3    gate b VSS VSS sg13_hv_nmos w=100u l=0.45u ng=10   ; holds the gate at VSS in operation
XRgpd   gate VSS VSS rppd w=0.5u l=194u                    ; 100k: holds the gate while VDET < Vt early in a ramp
.ends clamp
