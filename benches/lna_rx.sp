lna_rx: LNA and bias behind the switch in RX mode, at the corner
*-------------------------------------------------------------------------------
* lna_rx.sp  LNA block bench, gain, noise, match and currents
*-------------------------------------------------------------------------------
* The port EMF is 2, so the incident wave is 1. Noise is referred to the EMF,
* with the port resistor at 290 K (instance temp -10.15 in ngspice 45).

*--- Port and switch in RX mode ---------------------------------------------------
Vp   src 0 dc 0 ac 2
Rp   src p 50 temp=-10.15
Cprt p ANT 100p
Xpad ANT 0 pad
Xsw  ANT RXN TXIN grs grh gts gth ESDBUS ESDBUS VDDH 0 trsw
Vh   VDDH 0 {vddh}
Vgrs grs 0 {vddh}
Vgrh grh 0 0
Vgts gts 0 0
Vgth gth 0 {vddh}
Rbus VDDH ESDBUS 100k
Rtx  TXIN 0 50

*--- LNA and bias on separate VDD sources ----------------------------------------------
Vddl VDDL 0 {vdd}
Vddb VDDB 0 {vdd}
Iref 0 IREF 50u
Rref IREF 0 10meg
Vt0  T0 0 0
Vt1  T1 0 0
Vt2  T2 0 0
Vt3  T3 0 {vdd}
Xb   IREF T0 T1 T2 T3 VBIAS VCAS VDDB 0 bias
Xl   RXN LNA_OUT VBIAS VCAS VDDL 0 lna

*--- Mixer input ------------------------------------------------------------------
.include benches/mixer_load.sp

.control
op
let i_lna_ma = -i(Vddl)*1000
let i_bias_ma = -i(Vddb)*1000
let vbias_v = v(VBIAS)
let vx_v = v(xb.X)
print i_lna_ma i_bias_ma vbias_v vx_v
ac lin 17 2.36G 2.52G
let gdb = db(v(LNA_OUT))
let s11 = db(v(p)-1)
meas ac gain_db find gdb at=2.44G
meas ac s11_db max s11 from=2.40G to=2.48G
meas ac gain_min_band_db min gdb from=2.40G to=2.48G
* point 1 is 2.44 GHz
noise v(LNA_OUT) Vp lin 3 2.42G 2.46G
setplot noise1
let nfs = 20*log10(inoise_spectrum/sqrt(4*1.380649e-23*290*50))
let nf_db = nfs[1]
print nf_db
.endc
.end
