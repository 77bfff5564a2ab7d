power: RX mode, power drawn from VDD and VDDH, from a settled transient after power-up
* Both supplies start at 0 V (no operating point to find: at ff_cold and tt the operating point of the powered
* circuit failed to converge): VDDH ramps to vddh in 10 us, then VDD in 1 us with RX_SEL and the mid trim code;
* the circuit then settles for 19 us (ANT's bias 5 tau = 15 us, the drivers 2.6 us). power_mw = vdd * I(VDD) +
* vddh * I(VDDH), averaged over the last 2 us (28 to 30 us), the reference current included (it is drawn from VDD).
.include ip/switchguard.sp
Xdut ANT TXIN LNA_OUT RX_SEL T0 T1 T2 T3 IREF VDD VDDH 0 switchguard
Vddh vddhs 0 PWL(0 0 10u {vddh})
Rddh vddhs VDDH 0.1
Vdd  vdds 0 PWL(0 0 10u 0 11u {vdd})
Rdd  vdds VDD 0.1
Vsel sel 0 PWL(0 0 10u 0 11u {vdd})
Rsel sel RX_SEL 1k
Vt3 t3s 0 PWL(0 0 10u 0 11u {vdd})
Rt3 t3s T3 1k
Rt2 T2 0 1k
Rt1 T1 0 1k
Rt0 T0 0 1k
Iref VDD IREF 50u
Rport p 0 50
Cboard p ANT 100p
Rtx TXIN 0 50
.include benches/mixer_load.sp
.control
save i(vdd) i(vddh) v(vdds) v(vddhs)
tran 10n 30u 0 50n
meas tran idd avg i(vdd) from=28u to=30u
meas tran iddh avg i(vddh) from=28u to=30u
meas tran vd avg v(vdds) from=28u to=30u
meas tran vh avg v(vddhs) from=28u to=30u
let pw = -(idd*vd + iddh*vh)*1000
let iddma = -idd*1000
let iddhua = -iddh*1e6
echo "power_mw = $&pw"
echo "idd_ma = $&iddma"
echo "iddh_ua = $&iddhua"
.endc
.end
