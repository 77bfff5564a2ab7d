main: whole front end, power-up, RX, RX to TX, TX, TX to RX, RX
*-------------------------------------------------------------------------------
* main.sp  Whole front end through power-up and both mode changes
*-------------------------------------------------------------------------------
* Both supply orders are run. Each tone window is read over 20 periods from
* 4 ns on; each wait before a window is 17 us, five time constants of ANT's
* bias. Gain is read against the incident wave (10 mV, half the port EMF) and
* TX loss against 8 dBm available.
.include ip/switchguard.sp
.param order=0
.param per={1/2.44e9}  tr=4n  te={tr+20*per}
.param tw1=30u  tc1=30.1u  tw2=47.1u  tc2=47.2u  tw3=64.2u

*--- Supplies, ramped from 0 V in the order set by order ----------------------
Vddh  vddhs  0      PWL(0 0 {order*2u} 0 {order*2u+10u} {vddh})
Rddh  vddhs  VDDH   0.1
Vdd   vdds   0      PWL(0 0 {(1-order)*12u} 0 {(1-order)*12u+1u} {vdd})
Rdd   vdds   VDD    0.1

*--- RX_SEL high with VDD, low from tc1 to tc2 ---------------------------------
Vsel  sel    0      PWL(0 0 {(1-order)*12u} 0 {(1-order)*12u+1u} {vdd} {tc1} {vdd} {tc1+2n} 0 {tc2} 0 {tc2+2n} {vdd})
Rsel  sel    RX_SEL 1k

*--- Trim code 8 and reference -------------------------------------------------
Vt3   t3s    0      PWL(0 0 {(1-order)*12u} 0 {(1-order)*12u+1u} {vdd})
Rt3   t3s    T3     1k
Rt2   T2     0      1k
Rt1   T1     0      1k
Rt0   T0     0      1k
Iref  VDD    IREF   50u
Rref  IREF   0      10meg

*--- Antenna port, RX tone in windows 1 and 3 ----------------------------------
Venr  envr   0      PWL(0 0 {tw1} 0 {tw1+1n} 1 {tw1+te} 1 {tw1+te+0.2n} 0 {tw3} 0 {tw3+1n} 1)
Bant  s      0      V = v(envr) * 0.02 * sin(2*pi*2.44e9*time)
Rport s      p      50
Cboard p     ANT    100p

*--- TX port, 8 dBm available in window 2 --------------------------------------
Vent  envt   0      PWL(0 0 {tw2} 0 {tw2+1n} 1 {tw2+te} 1 {tw2+te+0.2n} 0)
Btx   st     0      V = v(envt) * 1.5887 * sin(2*pi*2.44e9*time)
Rtx   st     TXIN   50

*--- Step pacing in the tone windows ------------------------------------------
* The solver's own step, 22 a period, read the gain 0.1 dB high. Three
* capacitors on 1 V, rippled in three phases at six times the tone, hold an
* even step instead: a 46th of a period from 2.5 ns into each RX window to the
* end of its read, within 0.03 dB of a 150-step reference at every corner, and
* a 30th in the TX window. A tmax that fine would cost the waits.
Vpace pace   0      PWL(0 0 {tw1+2.5n} 0 {tw1+2.7n} 1 {tw1+te} 1 {tw1+te+0.2n} 0 {tw2} 0 {tw2+0.2n} 0.33 {tw2+te} 0.33 {tw2+te+0.2n} 0 {tw3+2.5n} 0 {tw3+2.7n} 1)
Bpa   pa     0      V = 1 + 0.1*v(pace)*cos(12*pi*2.44e9*time)
Bpb   pb     0      V = 1 + 0.1*v(pace)*cos(12*pi*2.44e9*time - 2*pi/3)
Bpc   pc     0      V = 1 + 0.1*v(pace)*cos(12*pi*2.44e9*time + 2*pi/3)
Cpa   pa     0      1p
Cpb   pb     0      1p
Cpc   pc     0      1p

.include benches/mixer_load.sp
Xdut ANT TXIN LNA_OUT RX_SEL T0 T1 T2 T3 IREF VDD VDDH 0 switchguard

* Trapezoidal: gear read the gain 0.02 to 0.25 dB low at comparable steps.
* The charge floor stays at its default: at ten times it, the power-up, where
* every charge lies under the floor, stopped on a step too small at ss_hot.
.options method=trap klu

.control
set wr_singlescale
let run = 0
while run < 2
  if run = 1
    alterparam order=1
    reset
  end
  save v(lna_out) v(ant) v(p) v(s) v(xdut.xlna.g) i(vdd)
  tran 0.1n 64.2123u 0 2u
  let w = 2*pi*2.44e9
  let tread = 20/2.44e9

  * Read bounds are written out in full: $& prints six digits, which
  * stretched a 20-period read by 3 ps and leaked LNA_OUT's DC into the gain.
  * DC levels are integrals over the read, as avg drops the part steps at
  * either end, a millivolt under the TX tone.
  let vc = v(lna_out)*cos(w*time)
  let vs = v(lna_out)*sin(w*time)
  meas tran a1c integ vc from=30.004u to=30.0121967213u
  meas tran a1s integ vs from=30.004u to=30.0121967213u
  let rx1 = 20*log10(2/tread*sqrt(a1c^2+a1s^2)/0.01)
  meas tran ant1i integ v(ant) from=30.004u to=30.0121967213u
  meas tran idd1i integ i(vdd) from=30.004u to=30.0121967213u
  let ant1 = ant1i/tread
  let idd1 = idd1i/tread

  let txc = (v(p)-v(s))*cos(w*time)
  let txs = (v(p)-v(s))*sin(w*time)
  meas tran a2c integ txc from=47.104u to=47.1121967213u
  meas tran a2s integ txs from=47.104u to=47.1121967213u
  let atx = 2/tread*sqrt(a2c^2+a2s^2)
  let tx2 = 10*log10(6.3096e-3/(atx^2/100))
  meas tran ant2i integ v(ant) from=47.104u to=47.1121967213u
  let ant2 = ant2i/tread
  meas tran anttr2 min v(ant) from=47.104u to=47.1121967213u

  meas tran a3c integ vc from=64.204u to=64.2121967213u
  meas tran a3s integ vs from=64.204u to=64.2121967213u
  let rx3 = 20*log10(2/tread*sqrt(a3c^2+a3s^2)/0.01)
  meas tran ant3i integ v(ant) from=64.204u to=64.2121967213u
  let ant3 = ant3i/tread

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
