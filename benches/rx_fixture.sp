* rx_fixture: the front end in RX mode with its supplies, controls, reference and load, for the small-signal benches
* (rx, stab). ANT is left for the bench's port. Supplies come through 0.1 ohm (the bench's supply wiring).
Xdut ANT TXIN LNA_OUT RX_SEL T0 T1 T2 T3 IREF VDD VDDH 0 switchguard
Vdd   vdds 0 {vdd}
Rdd   vdds VDD 0.1
Vddh  vddhs 0 {vddh}
Rddh  vddhs VDDH 0.1
Vsel  sel 0 {rxsel*vdd}
Rsel  sel RX_SEL 1k
* trim at mid code 8 (TRIM3 = 1), each bit through 1k
Vt3 t3s 0 {vdd}
Rt3 t3s T3 1k
Rt2 T2 0 1k
Rt1 T1 0 1k
Rt0 T0 0 1k
Iref VDD IREF 50u
* TXIN: the idle TX port, 50 ohm
Rtx TXIN 0 50
.include benches/mixer_load.sp
.include benches/nodeset.sp
