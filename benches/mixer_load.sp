* mixer_load: the load that LNA_OUT drives in every bench with the front end powered: the mixer input, an
* sg13_lv_nmos gate (W 16u, L 0.13u) behind 1 pF, biased through 20k from 0.5 V (architecture, section 5).
XCmix LNA_OUT mg cap_cmim w=25.8u l=25.8u
XRmix mg mb 0 rppd w=1u l=77u
Vmb mb 0 0.5
XMmix 0 mg 0 0 sg13_lv_nmos w=16u l=0.13u ng=4
