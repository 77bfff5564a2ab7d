hbm: 1 kV human-body-model zap from ANT to VSS, unpowered, the whole front end
* What is measured: the JS-001 tester (benches/hbm_source.sp, calibrated by tests/test_hbm.py) zaps ANT with VSS
* grounded and both supplies floating; the switch's RX series and shunt must carry the current. Prints
*   ant_peak_v   = max |v(ANT)|
*   drain_peak_v = max of |v| over ANT, RXN and TXN (the switch drains)
*   gate_peak_v  = max |v| at the LNA gate (stand-in below)
*   ipeak_a, bus_at_ipeak_v = zap current peak and ESDBUS at that instant (finding F11)
*   ant/bus/grs/grh at 0.5, 1, 2, 5 ns after the relay closes (finding F1: the first nanoseconds)
* The whole front end (ip/switchguard.sp), unpowered, with stated rail capacitance and open pins:
*   VDDH floats on 200 pF and VDD on 200 pF (estimates of on-chip decoupling, wells and wiring of each rail);
*   RX_SEL, TRIM0..3, IREF and TXIN are open pins: 1 Gohm to VSS each only gives the solver a DC path;
*   LNA_OUT drives the mixer input (1 pF, 20k to its bias, here unpowered at 0 V, and the sg13_lv gate).
.include ip/switchguard.sp
.include $ROOT/benches/hbm_source.sp
.options method=gear reltol=1e-4
Xzap   zap 0 hbm_source vzap=1000
Vzap   zap ANT 0                                  ; ammeter: the zap current into ANT
Xdut   ANT TXIN LNA_OUT RX_SEL T0 T1 T2 T3 IREF VDD VDDH 0 switchguard
Cvddh  VDDH 0 200p                                ; VDDH rail capacitance (see header)
Cvdd   VDD 0 200p                                 ; VDD rail capacitance
Rosel  RX_SEL 0 1G                                ; open pins
Rot0   T0 0 1G
Rot1   T1 0 1G
Rot2   T2 0 1G
Rot3   T3 0 1G
Roref  IREF 0 1G
Rotx   TXIN 0 1G
XCmix  LNA_OUT mg cap_cmim w=25.8u l=25.8u        ; mixer input, unpowered
XRmix  mg 0 0 rppd w=1u l=77u
XMmix  0 mg 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
.control
tran 0.01n 300n 0 0.05n uic
let aant = abs(v(ant))
let arxn = abs(v(xdut.rxn))
let atxn = abs(v(xdut.xsw.txn))
let ant_peak_v = vecmax(aant)
let rxn_peak = vecmax(arxn)
let txn_peak = vecmax(atxn)
let dp1 = (ant_peak_v gt rxn_peak) * ant_peak_v + (ant_peak_v le rxn_peak) * rxn_peak
let drain_peak_v = (dp1 gt txn_peak) * dp1 + (dp1 le txn_peak) * txn_peak
let gate_peak_v = vecmax(abs(v(xdut.xlna.g)))
let izap = i(vzap)
let ipeak_a = vecmax(izap)
let ith = 0.9999 * ipeak_a
meas tran t_ipeak when izap=$&ith cross=1
meas tran bus_at_ipeak_v find v(xdut.esdbus) at=$&t_ipeak
print ant_peak_v drain_peak_v gate_peak_v ipeak_a rxn_peak txn_peak
meas tran ant_0p5ns find v(ant) at=1.5n
meas tran ant_1ns find v(ant) at=2n
meas tran ant_2ns find v(ant) at=3n
meas tran ant_5ns find v(ant) at=6n
meas tran bus_0p5ns find v(xdut.esdbus) at=1.5n
meas tran bus_1ns find v(xdut.esdbus) at=2n
meas tran bus_2ns find v(xdut.esdbus) at=3n
meas tran bus_5ns find v(xdut.esdbus) at=6n
meas tran grs_0p5ns find v(xdut.xsw.grs) at=1.5n
meas tran grs_1ns find v(xdut.xsw.grs) at=2n
meas tran grs_2ns find v(xdut.xsw.grs) at=3n
meas tran grs_5ns find v(xdut.xsw.grs) at=6n
meas tran grh_0p5ns find v(xdut.xsw.grh) at=1.5n
meas tran grh_1ns find v(xdut.xsw.grh) at=2n
meas tran grh_2ns find v(xdut.xsw.grh) at=3n
meas tran grh_5ns find v(xdut.xsw.grh) at=6n
meas tran esdn_5ns find v(xdut.esd_n) at=6n
meas tran vddh_end find v(vddh) at=300n
meas tran clamp_gate_max max v(xdut.xclamp.gate)
.endc
.end
