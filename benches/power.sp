power: RX mode, power drawn from VDD and VDDH, from a settled transient after power-up
* Both supplies start at 0 V (no operating point to find: at ff_cold and tt the operating point of the powered
* circuit failed to converge): VDDH ramps to vddh in 10 us, then VDD in 1 us with RX_SEL and the mid trim code;
* the circuit then settles for 19 us (ANT's bias 5 tau = 15 us, the drivers 2.6 us). power_mw = vdd * I(VDD) +
* vddh * I(VDDH), averaged over the last 2 us (28 to 30 us), the reference current included (it is drawn from VDD).
.include ip/switchguard.sp
.param tvdd=10u
.include benches/powerup_fixture.sp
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
