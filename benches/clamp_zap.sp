*-------------------------------------------------------------------------------
* clamp_zap.sp  VDDH rail zap and settled leakage of the clamp
*-------------------------------------------------------------------------------
.include $ROOT/benches/hbm_source.sp

*--- Zapped clamp ---------------------------------------------------------------
Xzap   zap 0 hbm_source vzap=1000
Vzap   zap VDDH 0                     ; ammeter
Xdut   VDDH ESDBUS 0 clamp
Cvddh  VDDH 0 200p                    ; rail decoupling, wells and wiring, as in the hbm bench
Cbus   ESDBUS 0 10p                   ; the ESD bus, otherwise floating

*--- Powered clamp for the leakage ---------------------------------------------
* ESDBUS hangs on VDDH through 200k as in the chip, so the source sees both feeds.
Vleak  VHL 0 {vddh}
Xleak  VHL ESDL 0 clamp
Rbusl  ESDL VHL 200k
Cbusl  ESDL 0 10p

.control
op
let leak_ua = -i(vleak) * 1e6
print leak_ua

* The powered copy sits at 0 V during the zap so that it stays quiet.
alter vleak dc = 0
tran 0.01n 1u 0 0.05n uic
let izap = i(vzap)
let vddh_peak_v = vecmax(v(vddh))
let gate_peak_v = vecmax(v(xdut.gate))
let ipeak_a = vecmax(izap)
print vddh_peak_v gate_peak_v ipeak_a
meas tran vddh_front_v max v(vddh) from=0 to=20n
meas tran vddh_100ns find v(vddh) at=101n
meas tran vddh_tail_v max v(vddh) from=100n to=1u
meas tran t_release when v(xdut.gate)=0.5 fall=1 td=10n
meas tran irelease_a find i(vzap) when v(xdut.gate)=0.5 fall=1 td=10n
.endc
.end
