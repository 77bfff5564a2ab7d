tx: TX mode, 8 dBm at TXIN, figures taken with ANT's DC level settled under the tone
* ANT sits on VB through 10k and the board's 100 pF: any rectified current (the off RX series, whose gate follows
* ANT's swing) moves its DC level with a time constant of microseconds, far longer than a tone run can hold. So
* (second review, case 2) the first run, from the operating point, fits a line to ANT's 10-period averages from
* 20 to 77 ns into the tone: its slope D0 gives the rectified current I = C D0, with C = 134 pF on ANT's DC node
* (the board's 100 pF, the 32 pF TXIN block through the on TX series, the switch and pad). A second run starts from
* an operating point with that current injected into ANT by a bench source that switches off at 0.5 ns, as the
* tone starts: its DC levels (ANT, and VB, into which the same current flows) are those that the tone's own
* rectified current holds once settled. It gives the figures, and prints its residual drift of ANT in mV/us (0
* when settled), and those of ESDBUS and of the clamp detector's VDET.
* il_db  = 10 log10 (P_avail / P_ant), P_avail = 8 dBm, P_ant = A^2/(2*50) with A the 2.44 GHz amplitude across
*          the ANT port resistor, over 140 periods from 20 ns into the tone.
* iso_db = 20 log10 (0.7944 V incident at TXIN / A_rxn), A_rxn the 2.44 GHz amplitude at RXN (the LNA input).
* clamp_gate_v  = the clamp gate's peak; trig_margin_v = least of v(ESDBUS) - v(ANT) (trigger diode reverse bias).
* Also: the off RX series' peak gate-source voltage, ANT's trough and its settled DC level.
* Steps: at most 1/32 of a period (tran's maximum step), which reads a tone's amplitude within 0.005 dB.
.include ip/switchguard.sp
.param rxsel=0 ipre=0
.include benches/tx_fixture.sp
Vent envt 0 PWL(0 0 1n 1 100u 1)
Btx st 0 V = v(envt) * 1.5887 * sin(2*pi*2.44e9*time)
Rtx st TXIN 50
* preset: the settled rectified current, on during the operating point only
Ipre 0 ANT PWL(0 {ipre} 0.5n {ipre} 0.6n 0)
.control
save v(ant) v(p) v(xdut.rxn) v(xdut.esdbus) v(xdut.xclamp.vdet) v(xdut.xclamp.gate) v(xdut.xsw.grs) v(xdut.xsw.vb)
op
let vb0 = v(xdut.xsw.vb)
set vb0 = "$&vb0"
foreach run 0 1
  if $run = 1
    alterparam ipre = $ip1
    reset
  end
  tran 0.1n 78n 0 12.8p
* least-squares slope of 14 ten-period averages (4.098 ns each) from 20 ns: ANT, ESDBUS, VDET
  let sx = 0
  let sxx = 0
  let sa = 0
  let sxa = 0
  let sb = 0
  let sxb = 0
  let sd = 0
  let sxd = 0
  let k = 0
  while k < 14
    let ta = 20n + k*4.0983607n
    let tb = ta + 4.0983607n
    set ta = "$&ta"
    set tb = "$&tb"
    meas tran ma avg v(ant) from=$ta to=$tb
    meas tran mb avg v(xdut.esdbus) from=$ta to=$tb
    meas tran md avg v(xdut.xclamp.vdet) from=$ta to=$tb
    let sx = sx + k
    let sxx = sxx + k*k
    let sa = sa + ma
    let sxa = sxa + k*ma
    let sb = sb + mb
    let sxb = sxb + k*mb
    let sd = sd + md
    let sxd = sxd + k*md
    let k = k + 1
  end
  let den = (14*sxx - sx*sx)*4.0983607n
  let da = (14*sxa - sx*sa)/den
  let db = (14*sxb - sx*sb)/den
  let dd = (14*sxd - sx*sd)/den
  if $run = 0
    let ip1 = 134p*da
    set ip1 = "$&ip1"
    let dfirst = da*1e-3
    set dfirst = "$&dfirst"
  end
end
let w = 2*pi*2.44e9
let pc = v(p)*cos(w*time)
let ps = v(p)*sin(w*time)
meas tran pa integ pc from=20n to=77.377n
meas tran pb integ ps from=20n to=77.377n
let ap = 2/57.377n*sqrt(pa^2+pb^2)
let il = 10*log10(6.3096e-3/(ap^2/100))
let rc = v(xdut.rxn)*cos(w*time)
let rs = v(xdut.rxn)*sin(w*time)
meas tran ra integ rc from=20n to=77.377n
meas tran rb integ rs from=20n to=77.377n
let ar = 2/57.377n*sqrt(ra^2+rb^2)
let iso = 20*log10(0.7944/ar)
meas tran cg max v(xdut.xclamp.gate) from=20n to=77.377n
let mg = v(xdut.esdbus) - v(ant)
meas tran tm min mg from=20n to=77.377n
let vgs = v(xdut.xsw.grs) - v(xdut.rxn)
meas tran vgsmax max vgs from=20n to=77.377n
meas tran trough min v(ant) from=20n to=77.377n
meas tran antdc avg v(ant) from=20n to=77.377n
let dant = da*1e-3
let dbus = db*1e-3
let ddet = dd*1e-3
let ipua = $ip1*1e6
echo "il_db = $&il"
echo "iso_db = $&iso"
echo "clamp_gate_v = $&cg"
echo "trig_margin_v = $&tm"
echo "rxser_vgs_peak_v = $&vgsmax"
echo "ant_trough_v = $&trough"
echo "ant_dc_v = $&antdc"
echo "ant_dc_unforced_v = $vb0"
echo "rectified_current_ua = $&ipua"
echo "ant_drift_first_run_mv_per_us = $dfirst"
echo "ant_drift_mv_per_us = $&dant"
echo "esdbus_drift_mv_per_us = $&dbus"
echo "vdet_drift_mv_per_us = $&ddet"
.endc
.end
