drv: switch drivers and mode logic, break-before-make and VDD-low safe state
* Block bench for swctl + swdrv. Each G_* drives its gate in the switch itself (ip/trsw.sp, behind its 5k Rg).
* Real MOS gates, not the 4.2/2.8/1.3/0.2 pF estimates as cmim: below threshold a gate holds only a
* fraction of its inversion charge, so a turning-on shunt crosses 0.7 V about twice as early as a linear
* capacitor predicts (with cmim loads and Rup = 100k the RX->TX margin was 26 to 60 ns, with MOS loads 15 to 16 ns).
* One transient:
*   0 to 10 us   VDDH ramps 0 -> vddh (1 ohm source) with VDD held at 0 V; RX_SEL at 0 V
*   15 us        VDD rises to vdd in 200 ns (1 ohm source), RX_SEL with it (100 ohm source): RX mode
*   20 us        RX_SEL falls in 1 ns: RX -> TX;   25 us  RX_SEL rises in 1 ns: TX -> RX
* Prints (times in ns from the RX_SEL edge, at the switch gate behind Rg; 0.7 V = threshold, 90 % = 0.9 vddh):
*   *_off_ns: turning-off gate falls below 0.7 V;  *_on_ns: turning-on gate rises above 0.7 V
*   rxtx_margin_ns, txrx_margin_ns = RX pair's t_on - t_off (break-before-make needs > 0); *_margin_04_ns: the
*   same read at 0.4 V, below the lowest threshold of the five corners
*   *_on90_ns: full turn-on;  *_off10_ns: gate below 0.1 vddh
*   g_*_vddlow_v: the four gates at 14.9 us (VDDH up, VDD still 0); i_vddh_vddlow_ua: VDDH current then (mean)
*   ser_ramp_max_v: highest series gate during the VDDH ramp; i_vddh_ramp_max_ua: peak VDDH current in it
*   g_*_rx_v and i_vddh_rx_ua: gates and VDDH current at 19.9 us, VDD up, RX mode
*   pu_margin_ns: at the VDD rise, RX series t_on(0.7 V) - RX shunt t_off(0.7 V) (> 0)
*   vdd_detect_v: VDD when the VDD-present detector releases the safe state (PDN through vddh/2, on a 200 ns
*   edge, so a little above its DC trip point); i_vddh_pu_max_ua: peak VDDH current while VDD rises
Vvddh vddh_s 0 pwl(0 0 10u {vddh})
Rvddh vddh_s VDDH 1
Vvdd vdd_s 0 pwl(0 0 15u 0 15.2u {vdd})
Rvdd vdd_s VDD 1
Vsel sel_s 0 pwl(0 0 15u 0 15.2u {vdd} 20u {vdd} 20.001u 0 25u 0 25.001u {vdd})
Rsel sel_s RX_SEL 100
Xctl RX_SEL en_rs en_rh en_ts en_th VDD 0 swctl
Xdrv en_rs en_rh en_ts en_th G_RXSER G_RXSH G_TXSER G_TXSH VDD VDDH 0 swdrv
* gate loads: the switch itself (ip/trsw.sp: each gate behind its 5k Rg), ANT on a 50 ohm port behind the board's
* 100 pF, TXIN on 50 ohm, the ESD bus fed from VDDH through 200k as in esd_trig, ESD_N tied to the bus (pull-ups off)
Xsw ANT RXN TXIN G_RXSER G_RXSH G_TXSER G_TXSH ESDBUS ESDBUS VDDH 0 trsw
Rbus VDDH ESDBUS 200k
Cboard ANT p 100p
Rport p 0 50
Rtx TXIN 0 50
.options method=gear reltol=1e-4
.control
save v(xsw.grs) v(xsw.grh) v(xsw.gts) v(xsw.gth) i(Vvddh) v(VDDH) v(VDD) v(xdrv.PDN)
tran 0.5n 30u 0 2n
let ivddh = -i(Vvddh)
let vh = v(VDDH)
* VDDH up, VDD low (F6)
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
