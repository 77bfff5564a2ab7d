hbm: 1 kV human-body-model zap from ANT to VSS, unpowered
*-------------------------------------------------------------------------------
* hbm.sp  ANT, switch drains and LNA gate under a 1 kV HBM zap
*-------------------------------------------------------------------------------
.include ip/switchguard.sp
.include $ROOT/benches/hbm_source.sp
.options method=gear reltol=1e-4
.param vzap=1000

*--- Tester on ANT, VSS grounded --------------------------------------------------
* vzap 1100 gives the JS-001 upper bound, 0.737 A into a short.
Xzap   zap   0     hbm_source  vzap={vzap}
Vzap   zap   ANT   0                                     ; ammeter

*--- Unpowered front end ------------------------------------------------------------
* Open pins get 1 Gohm to VSS only to give the solver a DC path.
Xdut   ANT  TXIN  LNA_OUT  RX_SEL  T0  T1  T2  T3  IREF  VDD  VDDH  0  switchguard
Cvddh  VDDH   0    200p                                  ; rail decoupling, wells and wiring
Cvdd   VDD    0    200p
Rosel  RX_SEL 0    1G
Rot0   T0     0    1G
Rot1   T1     0    1G
Rot2   T2     0    1G
Rot3   T3     0    1G
Roref  IREF   0    1G
Rotx   TXIN   0    1G

*--- Mixer input, unpowered -----------------------------------------------------------
XCmix  LNA_OUT mg  cap_cmim  w=25.8u  l=25.8u
XRmix  mg     0    0  rppd   w=1u     l=77u
XMmix  0      mg   0  0  sg13_lv_nmos  w=16u  l=0.13u  ng=4

.control
* the detector releases the RX gates 200 to 300 ns into the zap: the run goes
* on to 1 us to see ANT carry the tail. The truncation error keeps the step near
* 20 ps on the zap's front, which resolves the input ringing, so 0.5 ns bounds
* it only in the tail.
tran 0.01n 1u 0 0.5n uic

* peaks of |v|
let aant = abs(v(ant))
let arxn = abs(v(xdut.rxn))
let atxn = abs(v(xdut.xsw.txn))
let ant_peak_v = vecmax(aant)
let rxn_peak = vecmax(arxn)
let txn_peak = vecmax(atxn)
let dp1 = (ant_peak_v gt rxn_peak) * ant_peak_v + (ant_peak_v le rxn_peak) * rxn_peak
let drain_peak_v = (dp1 gt txn_peak) * dp1 + (dp1 le txn_peak) * txn_peak
let gate_peak_v = vecmax(abs(v(xdut.xlna.g)))
print ant_peak_v drain_peak_v gate_peak_v rxn_peak txn_peak

* at the current peak
let izap = i(vzap)
let ipeak_a = vecmax(izap)
let ith = 0.9999 * ipeak_a
meas tran t_ipeak when izap=$&ith cross=1
meas tran bus_at_ipeak_v find v(xdut.esdbus) at=$&t_ipeak
meas tran grs_at_ipeak_v find v(xdut.xsw.grs) at=$&t_ipeak
meas tran grh_at_ipeak_v find v(xdut.xsw.grh) at=$&t_ipeak
meas tran rxn_at_ipeak_v find v(xdut.rxn) at=$&t_ipeak
print ipeak_a

* the first nanoseconds, from the relay closing at 1 ns
meas tran ant_0p5ns find v(ant) at=1.5n
meas tran ant_1ns find v(ant) at=2n
meas tran ant_2ns find v(ant) at=3n
meas tran ant_5ns find v(ant) at=6n
meas tran bus_1ns find v(xdut.esdbus) at=2n
meas tran bus_5ns find v(xdut.esdbus) at=6n
meas tran grs_1ns find v(xdut.xsw.grs) at=2n
meas tran grs_5ns find v(xdut.xsw.grs) at=6n
meas tran grh_1ns find v(xdut.xsw.grh) at=2n
meas tran grh_5ns find v(xdut.xsw.grh) at=6n
meas tran esdn_5ns find v(xdut.esd_n) at=6n

* the tail, after the detector lets go
meas tran ant_tail_max max v(ant) from=300n to=1u
meas tran vddh_end find v(vddh) at=1u
meas tran clamp_gate_max max v(xdut.xclamp.gate)
.endc
.end
