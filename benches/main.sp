main: whole front end, power-up, RX, RX to TX, TX, TX to RX, RX
*-------------------------------------------------------------------------------
* main.sp  Whole front end through power-up and both mode changes
*-------------------------------------------------------------------------------
* Both supply orders are run. Each tone window is 24 ns and is read over 20
* periods from 14 ns on, with a breakpoint every eighth of a period from 24
* periods in to the end of the read. Each wait before a window is 17 us, five
* time constants of ANT's bias. Gain is read against the incident wave (10 mV,
* half the port EMF) and TX loss against 8 dBm available.
.include ip/switchguard.sp
.param order=0
.param per=4.0983607e-10 tg={per/8}
.param tup=13u tw1=30u tc1=30.1u tw2=47.1u tc2=47.2u tw3=64.2u tend=64.3u
*--- Supplies, ramped from 0 V in the order set by order ------------------------------
Vddh vddhs 0 PWL(0 0 {order*2u} 0 {order*2u+10u} {vddh})
Rddh vddhs VDDH 0.1
Vdd  vdds 0 PWL(0 0 {(1-order)*12u} 0 {(1-order)*12u+1u} {vdd})
Rdd  vdds VDD 0.1
*--- RX_SEL high with VDD, low from tc1 to tc2 --------------------------------------------
Vsel sel 0 PWL(0 0 {(1-order)*12u} 0 {(1-order)*12u+1u} {vdd} {tc1} {vdd} {tc1+2n} 0 {tc2} 0 {tc2+2n} {vdd})
Rsel sel RX_SEL 1k
*--- Trim code 8 and reference ------------------------------------------------------------
Vt3 t3s 0 PWL(0 0 {(1-order)*12u} 0 {(1-order)*12u+1u} {vdd})
Rt3 t3s T3 1k
Rt2 T2 0 1k
Rt1 T1 0 1k
Rt0 T0 0 1k
Iref VDD IREF 50u
Rref IREF 0 10meg
*--- Antenna port, RX tone in windows 1 and 3 ------------------------------------------------
Venr envr 0 PWL(0 0 {tw1} 0 {tw1+1n} 1 {tw1+23n} 1 {tw1+24n} 0 {tw3} 0 {tw3+1n} 1 {tw3+23n} 1 {tw3+24n} 0)
Bant s 0 V = v(envr) * 0.02 * sin(2*pi*2.44e9*time)
Rport s p 50
Cboard p ANT 100p
*--- TX port, 8 dBm available in window 2 ------------------------------------------------------
Vent envt 0 PWL(0 0 {tw2} 0 {tw2+1n} 1 {tw2+23n} 1 {tw2+24n} 0)
Btx st 0 V = v(envt) * 1.5887 * sin(2*pi*2.44e9*time)
Rtx st TXIN 50
*--- Time grid in the tone windows -------------------------------------------------------------
Vg1 g1 0 PULSE(0 1m {tw1+24*per} {tg} {tg} {tg} {4*tg} 61)
Vg2 g2 0 PULSE(0 1m {tw2+24*per} {tg} {tg} {tg} {4*tg} 61)
Vg3 g3 0 PULSE(0 1m {tw3+24*per} {tg} {tg} {tg} {4*tg} 61)
Rg1 g1 0 1meg
Rg2 g2 0 1meg
Rg3 g3 0 1meg
.include benches/mixer_load.sp
Xdut ANT TXIN LNA_OUT RX_SEL T0 T1 T2 T3 IREF VDD VDDH 0 switchguard
.control
set wr_singlescale
let run = 0
while run < 2
  if run = 1
    alterparam order=1
    reset
  end
  save v(lna_out) v(ant) v(p) v(s) v(xdut.xlna.g) i(vdd) i(vddh)
  tran 0.1n 64.3u 0 200n
  let w = 2*pi*2.44e9
  let t0 = 30u + 14n
  let t1 = t0 + 20*4.0983607e-10
  let vc = v(lna_out)*cos(w*time)
  let vs = v(lna_out)*sin(w*time)
  meas tran a1c integ vc from=$&t0 to=$&t1
  meas tran a1s integ vs from=$&t0 to=$&t1
  let rx1 = 20*log10(2/(t1-t0)*sqrt(a1c^2+a1s^2)/0.01)
  meas tran ant1 avg v(ant) from=$&t0 to=$&t1
  meas tran idd1 avg i(vdd) from=$&t0 to=$&t1
  let t0 = 47.1u + 14n
  let t1 = t0 + 20*4.0983607e-10
  let pc = (v(p)-v(s))*cos(w*time)
  let ps = (v(p)-v(s))*sin(w*time)
  meas tran a2c integ pc from=$&t0 to=$&t1
  meas tran a2s integ ps from=$&t0 to=$&t1
  let atx = 2/(t1-t0)*sqrt(a2c^2+a2s^2)
  let tx2 = 10*log10(6.3096e-3/(atx^2/100))
  meas tran ant2 avg v(ant) from=$&t0 to=$&t1
  meas tran anttr2 min v(ant) from=$&t0 to=$&t1
  let t0 = 64.2u + 14n
  let t1 = t0 + 20*4.0983607e-10
  meas tran a3c integ vc from=$&t0 to=$&t1
  meas tran a3s integ vs from=$&t0 to=$&t1
  let rx3 = 20*log10(2/(t1-t0)*sqrt(a3c^2+a3s^2)/0.01)
  meas tran ant3 avg v(ant) from=$&t0 to=$&t1
  meas tran dip1 min v(ant) from=30.1u to=47.1u
  meas tran dip2 min v(ant) from=47.2u to=64.2u
  let ag = abs(v(xdut.xlna.g))
  meas tran gpk max ag from=47.2u to=64.2u
  echo "order $&run: RX gain after power-up $&rx1 dB, TX loss $&tx2 dB, RX gain after TX-to-RX $&rx3 dB"
  echo "rx_gain_db = $&rx1"
  echo "rx_gain_db = $&rx3"
  echo "tx_il_db = $&tx2"
  echo "ant_dc_rx1_v = $&ant1"
  echo "ant_dc_tx_v = $&ant2"
  echo "ant_trough_tx_v = $&anttr2"
  echo "ant_dc_rx2_v = $&ant3"
  echo "ant_min_after_rx_to_tx_v = $&dip1"
  echo "ant_min_after_tx_to_rx_v = $&dip2"
  echo "lna_gate_peak_tx_to_rx_v = $&gpk"
  let idd1ma = -idd1*1000
  echo "idd_rx_ma = $&idd1ma"
  let run = run + 1
end
.endc
.end
