tx_read: known-answer signals through the tx bench's read
*-------------------------------------------------------------------------------
* tx_read.sp  Known signals through the tx bench's read
*-------------------------------------------------------------------------------
* Known answers:
*   v(a): 0.70803 V peak at 2.44 GHz on 0.2 V DC        -> il_db = 1.000 dB into 50 ohm
*   v(c): 1.0 V + 5 mV/us ramp + 0.5 V peak tone         -> drift 5.000 mV/us
*   v(d): 1.0 V - 0.5 V peak, trough half a step off     -> trough 0.5000 V, above it at every sample
Va a 0 SIN(0.2 0.70803 2.44e9 0 0 0)
Vc c0 0 SIN(1.0 0.5 2.44e9 0 0 0)
Vr c c0 PWL(0 0 150n 0.75m)
Vd d 0 SIN(1.0 0.5 2.44e9 0 0 5.625)
Ra a 0 50
Rc c 0 50
Rd d 0 50
.options trtol=100 method=trap
.control
tran 12.807377p 16.393443n 0 12.807377p
let per = 1/2.44e9
let w = 2*pi/per

*--- The 640 samples after 20 periods ------------------------------------------
let i0 = floor(length(time)*mean(time lt 20*per) + 0.5)
let i1 = i0 + 639
set i0 = "$&i0"
set i1 = "$&i1"
let tw = time[$i0,$i1]
let span = (tw[639] - tw[0])/per
echo "read_periods = $&span"

*--- Insertion loss -------------------------------------------------------------
let pw = v(a)[$i0,$i1]
let pc = 2*mean(pw*cos(w*tw))
let ps = 2*mean(pw*sin(w*tw))
let il = 10*log10(6.3096e-3/((pc^2+ps^2)/100))
echo "il_db = $&il"

*--- Trough from the mean period's harmonics ------------------------------------
let dw = v(d)[$i0,$i1]
let phase = vector(1024)*2*pi/1024
let rec = mean(dw) + 0*phase
let k = 1
while k <= 10
  let hc = 2*mean(dw*cos(k*w*tw))
  let hs = 2*mean(dw*sin(k*w*tw))
  let rec = rec + hc*cos(k*phase) + hs*sin(k*phase)
  let k = k + 1
end
let trough = vecmin(rec)
let sampled = vecmin(dw)
echo "trough_v = $&trough"
echo "trough_sampled_v = $&sampled"

*--- Drift from the one-period means --------------------------------------------
let cw = v(c)[$i0,$i1]
let sx = 0
let sxx = 0
let sa = 0
let sxa = 0
let k = 0
while k < 20
  let lo = 32*k
  let hi = lo + 31
  set lo = "$&lo"
  set hi = "$&hi"
  let ma = mean(cw[$lo,$hi])
  let sx = sx + k
  let sxx = sxx + k*k
  let sa = sa + ma
  let sxa = sxa + k*ma
  let k = k + 1
end
let da = (20*sxa - sx*sa)/((20*sxx - sx*sx)*per)*1e-3
echo "drift_mv_per_us = $&da"
.endc
.end
