tx: TX mode, 8 dBm at TXIN, read with ANT's DC level settled under the tone
*-------------------------------------------------------------------------------
* tx.sp  TX loss, isolation and ESD margins under the TX tone
*-------------------------------------------------------------------------------
.include ip/switchguard.sp
.param rxsel=0 ipre=0 rant=50
.include benches/fixture.sp

*--- TX port, 8 dBm available ---------------------------------------------------------
* The tone rises over four periods as the integral of a Hann window: over
* whole periods and without kinks, the rise itself leaves next to no charge
* swinging between the DC blocks.
.param tramp=1.6393443n
Btx    st    0     V = 1.5887*sin(2*pi*2.44e9*time) * (time < tramp ? time/tramp - sin(2*pi*time/tramp)/(2*pi) : 1)
Rtx    st    TXIN  50

*--- Antenna port ----------------------------------------------------------------------
Rport  p     0     {rant}
Cboard p     ANT   100p

*--- Preset of the rectified current ------------------------------------------------
* Any current that the tone rectifies moves ANT's DC level with a time constant
* of microseconds, far beyond a tone run. Ipre injects it during the operating
* point only, so the run starts where that current holds ANT once settled.
Ipre   0     ANT   PWL(0 {ipre} 0.5n {ipre} 0.6n 0)

*--- MIM corner -------------------------------------------------------------------------
* The blocks on ANT's DC node follow the kit's MIM capacitance per area.
Rmim   mim   0     {cap_carea/1.5e-15}

* Fixed steps of 1/32 period: every period sees the same grid, so one-period
* means are clean to a microvolt. A lax truncation tolerance holds the step at
* its maximum; trapezoidal integration keeps the loss within 0.003 dB of
* 1/128-period steps, where Gear at 1/32 reads 0.015 dB high.
.options trtol=100 method=trap klu

.control
save v(ant) v(p) v(st) v(txin) v(xdut.rxn) v(xdut.esdbus) v(xdut.xclamp.vdet) v(xdut.xclamp.gate) v(xdut.xsw.grs) v(xdut.xsw.vb)
let per = 1/2.44e9
let w = 2*pi/per

* ANT's DC node: the board block, the TX block through the TX series, and the
* rest directly on ANT: the coil's block and 1.5 pF of pad, routes and
* junctions, which fits the sharing seen at tt, ss_cold and ff_hot
let mim = @rmim[resistance]
let cdirect = 20.2p*mim + 1.5p
let cnode = 100p + 32p*mim + cdirect
let rr = @rport[resistance]

* settle: drift of ANT, then the preset that cancels it
set ip = 0
set settled = 0
foreach run 0 1 2
  if $settled = 0
    if $run > 0
      alterparam ipre = $ip
      reset
    end
    tran 12.807377p 16.393443n 0 12.807377p
    if $run = 0
      let vb0 = v(xdut.xsw.vb)[0]
      set vb0 = "$&vb0"
    end

    * the read: the 640 samples of the 20 periods after 20 periods' settling.
    * Windows are taken by sample, since meas ends a window on the step after
    * its end.
    let i0 = floor(length(time)*mean(time lt 20*per) + 0.5)
    let i1 = i0 + 639
    set i0 = "$&i0"
    set i1 = "$&i1"
    let tw = time[$i0,$i1]
    let span = tw[639] - tw[0]
    let aw = v(ant)[$i0,$i1]
    let bw = v(xdut.esdbus)[$i0,$i1]
    let dw = v(xdut.xclamp.vdet)[$i0,$i1]

    * least-squares slopes of the 20 one-period means
    let sx = 0
    let sxx = 0
    let sa = 0
    let sxa = 0
    let sb = 0
    let sxb = 0
    let sd = 0
    let sxd = 0
    let k = 0
    while k < 20
      let lo = 32*k
      let hi = lo + 31
      set lo = "$&lo"
      set hi = "$&hi"
      let ma = mean(aw[$lo,$hi])
      let mb = mean(bw[$lo,$hi])
      let md = mean(dw[$lo,$hi])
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
    let den = (20*sxx - sx*sx)*per
    let sant = (20*sxa - sx*sa)/den
    let db = (20*sxb - sx*sb)/den
    let dd = (20*sxd - sx*sd)/den

    * ANT's drift from the net current into its DC node. ANT's own mean still
    * carries the charge that the junctions and the TX series take up as the
    * tone starts, swinging between the board and TX blocks and the rest of
    * the node through the ports with 3 to 4 ns: tens of mV/us at first,
    * though under 0.3 mV. The blocks' currents through Rport and Rtx count
    * that charge where it is.
    let pdc = mean(v(p)[$i0,$i1])
    let txdc = mean(v(txin)[$i0,$i1] - v(st)[$i0,$i1])
    let inet = cdirect*sant + pdc/rr + txdc/50
    let da = inet/cnode
    echo "tx: run $run preset $ip drift $&da"
    if $run = 0
      let dfirst = da*1e-3
      set dfirst = "$&dfirst"
    end

    if abs(da) < 1000
      set settled = 1
    else
      let inext = $ip + inet
      set ip = "$&inext"
    end
  end
end
if $settled = 0
  echo "tx: ANT still drifts after three runs"
end

* 2.44 GHz amplitudes over the 20 periods
let pw = v(p)[$i0,$i1]
let pc = 2*mean(pw*cos(w*tw))
let ps = 2*mean(pw*sin(w*tw))
let il = 10*log10(6.3096e-3/((pc^2+ps^2)/(2*rr)))
let rw = v(xdut.rxn)[$i0,$i1]
let rc = 2*mean(rw*cos(w*tw))
let rs = 2*mean(rw*sin(w*tw))
let iso = 20*log10(0.7944/sqrt(rc^2+rs^2))

* peaks and margins from the mean period's first ten harmonics, on 1024
* phases: the 32 samples of a period miss a peak by up to 4 mV
let mw = bw - aw
let gw = v(xdut.xsw.grs)[$i0,$i1] - v(xdut.rxn)[$i0,$i1]
let phase = vector(1024)*2*pi/1024
foreach wave aw mw gw
  let rec = mean($wave) + 0*phase
  let k = 1
  while k <= 10
    let hc = 2*mean($wave*cos(k*w*tw))
    let hs = 2*mean($wave*sin(k*w*tw))
    let rec = rec + hc*cos(k*phase) + hs*sin(k*phase)
    let k = k + 1
  end
  let low_$wave = vecmin(rec)
  let high_$wave = vecmax(rec)
end
let trough = low_aw
let tm = low_mw
let vgsmax = high_gw
let cg = vecmax(v(xdut.xclamp.gate)[$i0,$i1])
let antdc = mean(aw)

let dant = abs(da)*1e-3
let dbus = abs(db)*1e-3
let ddet = abs(dd)*1e-3
let ipua = $ip*1e6

* A step cut inside the read would shift the samples off whole periods: no
* figures then.
if abs(span - 639*12.807377p) > 0.1p
  echo "tx: the steps in the read are not uniform"
else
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
end
.endc
.end
