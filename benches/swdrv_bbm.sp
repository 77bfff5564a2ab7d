swdrv_bbm: switch drivers alone, break-before-make into the switch gates and the VDD-low safe state
*-------------------------------------------------------------------------------
* swdrv_bbm.sp  Switch drivers alone into the switch gates
*-------------------------------------------------------------------------------

*--- supplies ------------------------------------------------------------------
* VDDH comes up first with VDD held at 0 V, so the gates at 14.9 us show the safe state
Vvddh  vddh_s  0        pwl(0 0 10u {vddh})
Rvddh  vddh_s  VDDH     1
Vvdd   vdd_s   0        pwl(0 0 15u 0 15.2u {vdd})
Rvdd   vdd_s   VDD      1

*--- mode select ---------------------------------------------------------------
* sel is RX_SEL, selb its complement: RX from 15 us, TX at 20 us, RX again at 25 us.
* Each enable has its own 2k source resistance, about a kit _1 cell's output.
Vsel   sel     0        pwl(0 0 15u 0 15.2u {vdd} 20u {vdd} 20.0002u 0 25u 0 25.0002u {vdd})
Vselb  selb    0        pwl(0 0 15u 0 15.2u 0 20u 0 20.0002u {vdd} 25u {vdd} 25.0002u 0)
Rrs    sel     EN_RXSER 2k
Rth    sel     EN_TXSH  2k
Rrh    selb    EN_RXSH  2k
Rts    selb    EN_TXSER 2k

*--- device under test ---------------------------------------------------------
Xdrv EN_RXSER EN_RXSH EN_TXSER EN_TXSH G_RXSER G_RXSH G_TXSER G_TXSH VDD VDDH 0 swdrv

*--- switch gates as loads -----------------------------------------------------
* Drains and sources at VSS, so 0.4 V on a gate is already close to its threshold
XRgrs   G_RXSER grs 0   rppd w=1u l=19.2u
XRgrh   G_RXSH  grh 0   rppd w=1u l=19.2u
XRgts   G_TXSER gts 0   rppd w=1u l=19.2u
XRgth   G_TXSH  gth 0   rppd w=1u l=19.2u
XMrxser 0 grs 0 0       sg13_hv_nmos w=1100u l=0.45u ng=110
XCgs    grs 0           cap_cmim w=18.3u l=18.3u
XMrxsh  0 grh 0 0       sg13_hv_nmos w=2400u l=0.45u ng=240
XMtxser 0 gts 0 0       sg13_hv_nmos w=2400u l=0.45u ng=240
XMtxsh  0 gth 0 0       sg13_hv_nmos w=60u l=0.45u ng=6
XCgth   G_TXSH 0        cap_cmim w=45u l=45u

.control
save v(grs) v(grh) v(gts) v(gth) i(Vvddh)
tran 0.5n 30u 0 2n
let ivddh = -i(Vvddh)

*--- safe state: VDDH up, VDD low ----------------------------------------------
meas tran g_rxser_vddlow_v find v(grs) at=14.9u
meas tran g_rxsh_vddlow_v  find v(grh) at=14.9u
meas tran g_txser_vddlow_v find v(gts) at=14.9u
meas tran g_txsh_vddlow_v  find v(gth) at=14.9u
meas tran i_vddh_vddlow_a  avg ivddh from=12u to=14.9u
let g_series_vddlow_v = max(g_rxser_vddlow_v, g_txser_vddlow_v)
let g_shunt_vddlow_v  = min(g_rxsh_vddlow_v, g_txsh_vddlow_v)
let i_vddh_vddlow_ua  = i_vddh_vddlow_a*1e6

*--- RX mode, settled ----------------------------------------------------------
meas tran g_rxser_rx_v find v(grs) at=19.9u
meas tran g_rxsh_rx_v  find v(grh) at=19.9u
meas tran g_txser_rx_v find v(gts) at=19.9u
meas tran g_txsh_rx_v  find v(gth) at=19.9u
meas tran i_vddh_rx_a  avg ivddh from=18u to=19.9u
let i_vddh_rx_ua = i_vddh_rx_a*1e6

*--- RX to TX at 20 us, gates read at 0.4 V ------------------------------------
meas tran rxtx_rxser_off_s when v(grs)=0.4 fall=1 from=20u
meas tran rxtx_rxsh_on_s   when v(grh)=0.4 rise=1 from=20u
meas tran rxtx_txsh_off_s  when v(gth)=0.4 fall=1 from=20u
meas tran rxtx_txser_on_s  when v(gts)=0.4 rise=1 from=20u
let rxtx_rxser_off_ns = (rxtx_rxser_off_s - 20u)*1e9
let rxtx_rxsh_on_ns   = (rxtx_rxsh_on_s - 20u)*1e9
let rxtx_txsh_off_ns  = (rxtx_txsh_off_s - 20u)*1e9
let rxtx_txser_on_ns  = (rxtx_txser_on_s - 20u)*1e9
let rxtx_margin_04_ns        = rxtx_rxsh_on_ns - rxtx_rxser_off_ns
let rxtx_series_margin_04_ns = rxtx_txser_on_ns - rxtx_rxser_off_ns
let rxtx_tx_margin_04_ns     = rxtx_txser_on_ns - rxtx_txsh_off_ns

*--- TX to RX at 25 us ---------------------------------------------------------
meas tran txrx_rxsh_off_s  when v(grh)=0.4 fall=1 from=25u
meas tran txrx_rxser_on_s  when v(grs)=0.4 rise=1 from=25u
meas tran txrx_txser_off_s when v(gts)=0.4 fall=1 from=25u
meas tran txrx_txsh_on_s   when v(gth)=0.4 rise=1 from=25u
let txrx_rxsh_off_ns  = (txrx_rxsh_off_s - 25u)*1e9
let txrx_rxser_on_ns  = (txrx_rxser_on_s - 25u)*1e9
let txrx_txser_off_ns = (txrx_txser_off_s - 25u)*1e9
let txrx_txsh_on_ns   = (txrx_txsh_on_s - 25u)*1e9
let txrx_margin_04_ns        = txrx_rxser_on_ns - txrx_rxsh_off_ns
let txrx_series_margin_04_ns = txrx_rxser_on_ns - txrx_txser_off_ns
let txrx_tx_margin_04_ns     = txrx_txsh_on_ns - txrx_txser_off_ns

print g_series_vddlow_v g_shunt_vddlow_v i_vddh_vddlow_ua i_vddh_rx_ua
print rxtx_rxser_off_ns rxtx_rxsh_on_ns rxtx_txsh_off_ns rxtx_txser_on_ns
print rxtx_margin_04_ns rxtx_series_margin_04_ns rxtx_tx_margin_04_ns
print txrx_rxsh_off_ns txrx_rxser_on_ns txrx_txser_off_ns txrx_txsh_on_ns
print txrx_margin_04_ns txrx_series_margin_04_ns txrx_tx_margin_04_ns
.endc
.end
