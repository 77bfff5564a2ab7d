* powerup_fixture: the front end powered up from 0 V, for the ramp and power benches. VDDH ramps 0 -> vddh in
* 10 us; VDD, RX_SEL and TRIM3 (the mid trim code 8) ramp 0 -> vdd in 1 us from the parameter tvdd, which the
* bench sets. Supplies through 0.1 ohm, controls through 1k, IREF 50 uA from VDD, ANT on a 50 ohm port behind the
* board's 100 pF, TXIN on 50 ohm, LNA_OUT into the mixer input.
Xdut ANT TXIN LNA_OUT RX_SEL T0 T1 T2 T3 IREF VDD VDDH 0 switchguard
Vddh vddhs 0 PWL(0 0 10u {vddh})
Rddh vddhs VDDH 0.1
Vdd  vdds 0 PWL(0 0 {tvdd} 0 {tvdd+1u} {vdd})
Rdd  vdds VDD 0.1
Vsel sel 0 PWL(0 0 {tvdd} 0 {tvdd+1u} {vdd})
Rsel sel RX_SEL 1k
Vt3 t3s 0 PWL(0 0 {tvdd} 0 {tvdd+1u} {vdd})
Rt3 t3s T3 1k
Rt2 T2 0 1k
Rt1 T1 0 1k
Rt0 T0 0 1k
Iref VDD IREF 50u
Rport p 0 50
Cboard p ANT 100p
Rtx TXIN 0 50
.include benches/mixer_load.sp
