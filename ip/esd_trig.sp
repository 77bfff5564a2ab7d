* esd_trig: trigger diode, ESD bus and RC-inverter detector of the switch-carries-the-zap technique.
* Ports: ANT ESDBUS ESD_N VDDH VSS
*   During a positive ANT-to-VSS zap the trigger diode (the kit's forward-modelled P+/NWell ESD diode, not
*   dpantenna: finding F1) charges ESDBUS from ANT; Cbus holds the bus up in the first nanoseconds while the RC
*   node rcd is still low, so inv1 drives x to the bus and inv2 pulls ESD_N to VSS: the two hv PMOS pull-ups in
*   trsw (source ESDBUS, gate ESD_N) then turn the RX series and RX shunt on and the zap flows through them.
*   In operation Rbus holds ESDBUS at VDDH (3.0 to 3.6 V) above ANT (VB 1.0 V + 0.8 V tone peak), so the trigger
*   diode stays reverse biased, rcd = ESDBUS and ESD_N = ESDBUS keeps the pull-ups off.
* Sizes (rppd 258 ohm/sq and cmim 1.50 fF/um2: ngspice op and ac of lone devices at tt, not kept):
*   detector tau = Rdet*Cdet = 100k * 5.0 pF = 0.50 us >> the 150 ns HBM decay, << a 10 us supply ramp
*   (lag 3.6 V/10 us * 0.5 us = 0.18 V, far below an inverter threshold).
*   hv device leakage at ff, 125 C, 3.6 V (lone-device op, not kept): nmos 0.13 nA/um, pmos 0.12 nA/um at L 0.45u.
* Its figures (ANT and the bus under 1 kV HBM, the trigger path's leakage) are the hbm and leak benches'; the
*   README's results table names the runs.
.subckt esd_trig ANT ESDBUS ESD_N VDDH VSS
XDtrig  ESDBUS ANT VSS diodevdd_2kv                        ; trigger, ports VDD PAD VSS: 8 ohm, 0.35 A knee, 30 fF on ANT (F1)
XCbus   ESDBUS VSS cap_cmim w=58u l=58u m=2                ; 10.1 pF reservoir: shares with the 8.5 pF of the RX gates in the first ns
XRbus   VDDH ESDBUS VSS rppd w=0.5u l=388u                 ; 200k (>= 100k): bus at VDDH in operation, 20 uA into the floating rail in a zap
XRdet   ESDBUS rcd VSS rppd w=0.5u l=194u                  ; 100k detector resistor (tau see header)
XCdet   rcd VSS cap_cmim w=41u l=41u m=2                   ; 5.0 pF detector capacitor
* inv1: rcd low in a zap -> x follows the bus; its PMOS must lift inv2's gate (50u, ~0.12 pF) within the bus rise
XMp1    x rcd ESDBUS ESDBUS sg13_hv_pmos w=20u l=0.45u ng=2 ; hand est.: charges 0.12 pF in ~0.1 ns; 2.3 nA off at ff 125 C
XMn1    x rcd VSS VSS sg13_hv_nmos w=4u l=0.45u            ; holds x low in operation
* inv2: ESD_N low in a zap, against the pull-ups' gate coupling (2 x 300u, ~1.4 pF, bus edge ~4 V/ns -> ~6 mA)
XMn2    ESD_N x VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4    ; hand est. ~14 mA at VGS 3 V, against ~6 mA of coupling
XMp2    ESD_N x ESDBUS ESDBUS sg13_hv_pmos w=10u l=0.45u   ; holds ESD_N at the bus in operation (pull-ups off)
XCesdn  ESD_N VSS cap_cmim w=25.8u l=25.8u m=2             ; 2.0 pF: holds ESD_N low against the pull-ups' gate coupling
*                                                            before x is up (hbm, without it: ESD_N 1.4 V 0.75 ns into the
*                                                            zap at tt, ANT 5.33 V at ss_hot; with it ANT 5.04 V at ss_hot)
.ends esd_trig
