tx: TX mode, 8 dBm at TXIN, read with ANT's DC level settled under the tone
*-------------------------------------------------------------------------------
* tx.sp  TX loss, isolation and ESD margins under the TX tone
*-------------------------------------------------------------------------------
.include ip/switchguard.sp
.param rxsel=0 ipre=0 rant=50
.include benches/fixture.sp

*--- TX port, 8 dBm available ---------------------------------------------------------
Vent   envt  0     PWL(0 0 1n 1 100u 1)
Btx    st    0     V = v(envt) * 1.5887 * sin(2*pi*2.44e9*time)
Rtx    st    TXIN  50

*--- Antenna port ----------------------------------------------------------------------
Rport  p     0     {rant}
Cboard p     ANT   100p

*--- Preset of the rectified current ------------------------------------------------
* Any current that the tone rectifies moves ANT's DC level with a time constant
* of microseconds, far beyond a tone run. Ipre injects it during the operating
* point only, so the run starts where that current holds ANT once settled.
Ipre   0     ANT   PWL(0 {ipre} 0.5n {ipre} 0.6n 0)

* The drift is read from 0.1 mV changes of ten-period means. Varying steps
* left glitches of up to 1 mV in those means, so the run takes fixed steps of
* 1/64 of a period: a lax truncation tolerance holds the step at its maximum.
.options trtol=100

.control
save v(ant) v(p) v(xdut.rxn) v(xdut.esdbus) v(xdut.xclamp.vdet) v(xdut.xclamp.gate) v(xdut.xsw.grs) v(xdut.xsw.vb)
op
let vb0 = v(xdut.xsw.vb)
set vb0 = "$&vb0"

* settle: drift of ANT, then the preset that cancels it, C dV/dt with the
* 160 pF on ANT's DC node
set ip = 0
set settled = 0
foreach run 0 1 2
  if $settled = 0
    if $run > 0
      alterparam ipre = $ip
      reset
    end
    tran 6.4036886p 148n 0 6.4036886p

    * least-squares slopes of 31 ten-period means from 20 ns
    let sx = 0
    let sxx = 0
    let sa = 0
    let sxa = 0
    let sb = 0
    let sxb = 0
    let sd = 0
    let sxd = 0
    let k = 0
    while k < 31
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
    let den = (31*sxx - sx*sx)*4.0983607n
    let da = (31*sxa - sx*sa)/den
    let db = (31*sxb - sx*sb)/den
    let dd = (31*sxd - sx*sd)/den
    echo "tx: run $run preset $ip drift $&da"
    if $run = 0
      let dfirst = da*1e-3
      set dfirst = "$&dfirst"
    end

    if abs(da) < 1000
      set settled = 1
    else
      let inext = $ip + 160p*da
      set ip = "$&inext"
    end
  end
end
if $settled = 0
  echo "tx: ANT still drifts after three runs"
end

* 2.44 GHz amplitudes over 310 periods from 20 ns
let w = 2*pi*2.44e9
let pc = v(p)*cos(w*time)
let ps = v(p)*sin(w*time)
meas tran pa integ pc from=20n to=147.049n
meas tran pb integ ps from=20n to=147.049n
let ap = 2/127.049n*sqrt(pa^2+pb^2)
let rr = @rport[resistance]
let il = 10*log10(6.3096e-3/(ap^2/(2*rr)))
let rc = v(xdut.rxn)*cos(w*time)
let rs = v(xdut.rxn)*sin(w*time)
meas tran ra integ rc from=20n to=147.049n
meas tran rb integ rs from=20n to=147.049n
let ar = 2/127.049n*sqrt(ra^2+rb^2)
let iso = 20*log10(0.7944/ar)

* peaks and margins
meas tran cg max v(xdut.xclamp.gate) from=20n to=147.049n
let mg = v(xdut.esdbus) - v(ant)
meas tran tm min mg from=20n to=147.049n
let vgs = v(xdut.xsw.grs) - v(xdut.rxn)
meas tran vgsmax max vgs from=20n to=147.049n
meas tran trough min v(ant) from=20n to=147.049n
meas tran antdc avg v(ant) from=20n to=147.049n

let dant = abs(da)*1e-3
let dbus = abs(db)*1e-3
let ddet = abs(dd)*1e-3
let ipua = $ip*1e6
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
