*-------------------------------------------------------------------------------
* mixer_load.sp  Mixer input on LNA_OUT
*-------------------------------------------------------------------------------
XCmix  LNA_OUT  mg  cap_cmim            w=25.8u  l=25.8u               ; 1 pF
XRmix  mg       mb  0  rppd             w=1u     l=77u                 ; 20k bias feed
Vmb    mb       0   0.5
XMmix  0        mg  0  0  sg13_lv_nmos  w=16u    l=0.13u  ng=4
