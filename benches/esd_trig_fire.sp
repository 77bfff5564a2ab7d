esd_trig_fire: 1 kV HBM into ANT, the trigger block alone and unpowered
*-------------------------------------------------------------------------------
* esd_trig_fire.sp  ESD_N and the RX gates under a 1 kV HBM zap
*-------------------------------------------------------------------------------
.include $ROOT/benches/hbm_source.sp
.options method=gear reltol=1e-4

*--- Zap and block -------------------------------------------------------------
Xzap    zap 0 hbm_source vzap=1000
Vzap    zap ANT 0
Xdut    ANT ESDBUS ESD_N VDDH 0 esd_trig
Cvddh   VDDH 0 200p                                       ; VDDH rail, floating

*--- Stand-in for the switch's RX branch ---------------------------------------
* The RX series and shunt at the switch's sizes carry the zap to VSS and are the
* pull-ups' loads (3 pF and 5.5 pF of gate). Their gate resistors end on the
* unpowered drivers, taken as VSS.
XMpurs  grs ESD_N ESDBUS ESDBUS sg13_hv_pmos w=300u l=0.45u ng=30
XMpurh  grh ESD_N ESDBUS ESDBUS sg13_hv_pmos w=300u l=0.45u ng=30
XMrxser ANT grs RXN 0 sg13_hv_nmos w=1100u l=0.45u ng=110
XMrxsh  RXN grh 0 0 sg13_hv_nmos w=2400u l=0.45u ng=240
Cgs     grs RXN 0.5p
Rgrs    grs 0 5k
Rgrh    grh 0 5k

*--- Run and figures -----------------------------------------------------------
* The relay closes at 1 ns, so each time below is the zap's plus 1 ns
.control
tran 0.01n 3u 0 0.05n uic
let gmin = (v(grs) lt v(grh)) * v(grs) + (v(grs) ge v(grh)) * v(grh)
meas tran ant_peak_v max v(ant)
meas tran bus_peak_v max v(esdbus)
meas tran ipeak_a max i(vzap)
meas tran esdn_1ns_v find v(esd_n) at=2n
meas tran esdn_2ns_v find v(esd_n) at=3n
meas tran esdn_max_v max v(esd_n) from=3n to=101n
meas tran gate_2ns_v find gmin at=3n
meas tran gate_5ns_v find gmin at=6n
meas tran bus_100ns_v find v(esdbus) at=101n
meas tran rcd_100ns_v find v(xdut.rcd) at=101n
meas tran t_release when v(esd_n)=0.5 rise=1 from=3n
let esdn_release_ns = t_release * 1e9 - 1
print ant_peak_v bus_peak_v ipeak_a esdn_max_v gate_5ns_v esdn_release_ns
.endc
.end
