esd_trig_hold: the trigger block powered, ANT at its 1.0 V bias
*-------------------------------------------------------------------------------
* esd_trig_hold.sp  Detector off and trigger leakage in operation
*-------------------------------------------------------------------------------
.options method=gear reltol=1e-4

*--- Block in RX mode ----------------------------------------------------------
Vvddh   VDDH 0 {vddh}
Vant    ANT 0 1.0
Xdut    ANT ESDBUS ESD_N VDDH 0 esd_trig

* The switch's pull-ups also draw from ESDBUS, here in RX mode (series gate
* high, shunt gate low)
XMpurs  grs ESD_N ESDBUS ESDBUS sg13_hv_pmos w=300u l=0.45u ng=30
XMpurh  grh ESD_N ESDBUS ESDBUS sg13_hv_pmos w=300u l=0.45u ng=30
Vgrs    grs 0 {vddh}
Vgrh    grh 0 0

*--- Figures -------------------------------------------------------------------
.control
op
let pullup_vsg_v = abs(v(esdbus) - v(esd_n))
let trig_margin_v = v(esdbus) - v(ant)
let leak_ua = -i(vvddh) * 1e6
let rcd_v = v(xdut.rcd)
print pullup_vsg_v trig_margin_v leak_ua rcd_v
.endc
.end
