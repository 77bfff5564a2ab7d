hbm_wave: ANT, RX drain and LNA gate under a 1 kV HBM zap
*-------------------------------------------------------------------------------
* hbm_wave.sp  Waveforms of the 1 kV HBM zap from ANT to VSS
*-------------------------------------------------------------------------------
.include ip/switchguard.sp
.include $ROOT/benches/hbm_source.sp
.options method=gear reltol=1e-4
.param vzap=1000

*--- Tester on ANT, VSS grounded --------------------------------------------------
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
tran 0.01n 1u 0 0.05n uic

* curves
set wr_singlescale
set wr_vecnames
option numdgt=7
let ant_v = v(ant)
let rxn_v = v(xdut.rxn)
let gate_v = v(xdut.xlna.g)
let zap_a = i(vzap)
wrdata hbm_wave.dat ant_v rxn_v gate_v zap_a

* peaks of |v|
let ant_peak_v = vecmax(abs(ant_v))
let rxn_peak_v = vecmax(abs(rxn_v))
let gate_peak_v = vecmax(abs(gate_v))
let zap_peak_a = vecmax(zap_a)
print ant_peak_v rxn_peak_v gate_peak_v zap_peak_a
.endc
.end
