drv: drivers and mode logic into the switch, break-before-make and safe state
*-------------------------------------------------------------------------------
* drv.sp  Drivers and mode logic with the switch as load
*-------------------------------------------------------------------------------
* VDDH ramps with VDD low (safe state), VDD comes up in RX at 15 us, RX to TX
* at 20 us and back at 25 us. Crossings are read at the switch gates behind Rg,
* at 0.7 V and at 0.4 V, just under the lowest threshold of the five corners.
* The loads are the switch's own gates: below threshold a MOS gate holds only
* part of its inversion charge, so a capacitor load would flatter the margins.

*--- Supplies and mode ----------------------------------------------------------
Vvddh vddh_s 0 pwl(0 0 10u {vddh})
Rvddh vddh_s VDDH 1
Vvdd vdd_s 0 pwl(0 0 15u 0 15.2u {vdd})
Rvdd vdd_s VDD 1
Vsel sel_s 0 pwl(0 0 15u 0 15.2u {vdd} 20u {vdd} 20.001u 0 25u 0 25.001u {vdd})
Rsel sel_s RX_SEL 100
Xctl RX_SEL en_rs en_rh en_ts en_th VDD 0 swctl
Xdrv en_rs en_rh en_ts en_th G_RXSER G_RXSH G_TXSER G_TXSH VDD VDDH 0 swdrv

*--- Switch as load, pull-ups off -----------------------------------------------
Xsw ANT RXN TXIN G_RXSER G_RXSH G_TXSER G_TXSH ESDBUS ESDBUS VDDH 0 trsw
Rbus VDDH ESDBUS 200k
Cboard ANT p 100p
Rport p 0 50
Rtx TXIN 0 50

*--- Analysis -------------------------------------------------------------------
* Steps up to 20 ns: the 90 % crossings on the slow gate tails are read
* between points. trtol=1 resolves the detector's sub-ns flip at power-up,
* which read the VDDH peak 2.4 % high at the default 7.
.options method=gear reltol=1e-4 trtol=1
.control
save v(xsw.grs) v(xsw.grh) v(xsw.gts) v(xsw.gth) i(Vvddh) v(VDDH) v(VDD) v(xdrv.PDN)
tran 0.5n 30u 0 20n
let ivddh = -i(Vvddh)
let vh = v(VDDH)
* VDDH up, VDD low
meas tran g_rxser_vddlow_v find v(xsw.grs) at=14.9u
meas tran g_rxsh_vddlow_v find v(xsw.grh) at=14.9u
meas tran g_txser_vddlow_v find v(xsw.gts) at=14.9u
meas tran g_txsh_vddlow_v find v(xsw.gth) at=14.9u
meas tran i_vddh_vddlow avg ivddh from=12u to=14.9u
meas tran i_vddh_ramp_max max ivddh from=0 to=14.9u
meas tran rxser_ramp_max max v(xsw.grs) from=0 to=14.9u
meas tran txser_ramp_max max v(xsw.gts) from=0 to=14.9u
let ser_ramp_max_v = max(rxser_ramp_max, txser_ramp_max)
let i_vddh_vddlow_ua = i_vddh_vddlow*1e6
let i_vddh_ramp_max_ua = i_vddh_ramp_max*1e6
* VDD up, RX mode
meas tran g_rxser_rx_v find v(xsw.grs) at=19.9u
meas tran g_rxsh_rx_v find v(xsw.grh) at=19.9u
meas tran g_txser_rx_v find v(xsw.gts) at=19.9u
meas tran g_txsh_rx_v find v(xsw.gth) at=19.9u
meas tran i_vddh_rx avg ivddh from=18u to=19.9u
let i_vddh_rx_ua = i_vddh_rx*1e6
* power-up into RX mode at 15 us: the RX shunt must leave before the RX series comes
meas tran p1 when v(xsw.grh)=0.7 fall=1 from=15u
meas tran p2 when v(xsw.grs)=0.7 rise=1 from=15u
let pu_margin_ns = (p2-p1)*1e9
meas tran p3 when v(xdrv.PDN)=vh*0.5 fall=1 from=15u
meas tran vdd_detect_v find v(VDD) at=p3
meas tran i_vddh_pu_max max ivddh from=15u to=17u
let i_vddh_pu_max_ua = i_vddh_pu_max*1e6
* RX -> TX at 20 us
meas tran t1 when v(xsw.grs)=0.7 fall=1 from=20u
meas tran t2 when v(xsw.grh)=0.7 rise=1 from=20u
meas tran t3 when v(xsw.grh)=vh*0.9 rise=1 from=20u
meas tran t4 when v(xsw.grs)=vh*0.1 fall=1 from=20u
meas tran t5 when v(xsw.gth)=0.7 fall=1 from=20u
meas tran t6 when v(xsw.gts)=0.7 rise=1 from=20u
meas tran t7 when v(xsw.gts)=vh*0.9 rise=1 from=20u
let rxtx_rxser_off_ns = (t1-20u)*1e9
let rxtx_rxsh_on_ns = (t2-20u)*1e9
let rxtx_margin_ns = (t2-t1)*1e9
let rxtx_rxsh_on90_ns = (t3-20u)*1e9
let rxtx_rxser_off10_ns = (t4-20u)*1e9
let rxtx_txsh_off_ns = (t5-20u)*1e9
let rxtx_txser_on_ns = (t6-20u)*1e9
let rxtx_txser_on90_ns = (t7-20u)*1e9
* TX -> RX at 25 us
meas tran u1 when v(xsw.grh)=0.7 fall=1 from=25u
meas tran u2 when v(xsw.grs)=0.7 rise=1 from=25u
meas tran u3 when v(xsw.grs)=vh*0.9 rise=1 from=25u
meas tran u4 when v(xsw.grh)=vh*0.1 fall=1 from=25u
meas tran u5 when v(xsw.gts)=0.7 fall=1 from=25u
meas tran u6 when v(xsw.gth)=0.7 rise=1 from=25u
meas tran u7 when v(xsw.gth)=vh*0.9 rise=1 from=25u
let txrx_rxsh_off_ns = (u1-25u)*1e9
let txrx_rxser_on_ns = (u2-25u)*1e9
let txrx_margin_ns = (u2-u1)*1e9
let txrx_rxser_on90_ns = (u3-25u)*1e9
let txrx_rxsh_off10_ns = (u4-25u)*1e9
let txrx_txser_off_ns = (u5-25u)*1e9
let txrx_txsh_on_ns = (u6-25u)*1e9
let txrx_txsh_on90_ns = (u7-25u)*1e9
print i_vddh_vddlow_ua i_vddh_ramp_max_ua ser_ramp_max_v i_vddh_rx_ua pu_margin_ns i_vddh_pu_max_ua
print rxtx_rxser_off_ns rxtx_rxsh_on_ns rxtx_margin_ns rxtx_rxsh_on90_ns rxtx_rxser_off10_ns
print rxtx_txsh_off_ns rxtx_txser_on_ns rxtx_txser_on90_ns
print txrx_rxsh_off_ns txrx_rxser_on_ns txrx_margin_ns txrx_rxser_on90_ns txrx_rxsh_off10_ns
print txrx_txser_off_ns txrx_txsh_on_ns txrx_txsh_on90_ns
* the same two margins read at 0.4 V, below the lowest hv NMOS threshold of the five corners (0.41 V at ff_hot)
meas tran s1 when v(xsw.grs)=0.4 fall=1 from=20u
meas tran s2 when v(xsw.grh)=0.4 rise=1 from=20u
meas tran s3 when v(xsw.grh)=0.4 fall=1 from=25u
meas tran s4 when v(xsw.grs)=0.4 rise=1 from=25u
let rxtx_margin_04_ns = (s2-s1)*1e9
let txrx_margin_04_ns = (s4-s3)*1e9
print rxtx_margin_04_ns txrx_margin_04_ns
* the TX pair at 0.4 V: TX shunt off before TX series on, TX series off before TX shunt on
meas tran s5 when v(xsw.gth)=0.4 fall=1 from=20u
meas tran s6 when v(xsw.gts)=0.4 rise=1 from=20u
meas tran s7 when v(xsw.gts)=0.4 fall=1 from=25u
meas tran s8 when v(xsw.gth)=0.4 rise=1 from=25u
let rxtx_tx_margin_04_ns = (s6-s5)*1e9
let txrx_tx_margin_04_ns = (s8-s7)*1e9
print rxtx_tx_margin_04_ns txrx_tx_margin_04_ns
.endc
