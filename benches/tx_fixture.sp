* tx_fixture: the front end with its supplies, controls, reference, ports and load, for the TX-mode and RX-mode
* TX-mode transient bench (tx). RX_SEL comes from the parameter rxsel (1 = RX, 0 = TX). Supplies through 0.1 ohm.
Xdut ANT TXIN LNA_OUT RX_SEL T0 T1 T2 T3 IREF VDD VDDH 0 switchguard
Vdd   vdds 0 {vdd}
Rdd   vdds VDD 0.1
Vddh  vddhs 0 {vddh}
Rddh  vddhs VDDH 0.1
Vsel  sel 0 {rxsel*vdd}
Rsel  sel RX_SEL 1k
* trim at the mid code 8 (TRIM3 high), each bit through 1k
Vt3 t3s 0 {vdd}
Rt3 t3s T3 1k
Rt2 T2 0 1k
Rt1 T1 0 1k
Rt0 T0 0 1k
Iref VDD IREF 50u
* ANT port: 50 ohm behind the board's 100 pF
Rport p 0 50
Cboard p ANT 100p
.include benches/mixer_load.sp
.include benches/nodeset.sp
