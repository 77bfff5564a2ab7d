power: RX mode, power drawn from VDD and VDDH, from a settled transient
* The circuit starts from its operating point in RX and runs 20 us (ANT's bias settles in 5 tau = 10 us); the
* currents are averaged over the last 2 us. power_mw = vdd * I(VDD) + vddh * I(VDDH), the reference current
* included (it is drawn from VDD).
.include ip/switchguard.sp
.param rxsel=1
.include benches/tx_fixture.sp
.control
save i(vdd) i(vddh) v(vdds) v(vddhs)
tran 10n 20u 0 50n
meas tran idd avg i(vdd) from=18u to=20u
meas tran iddh avg i(vddh) from=18u to=20u
meas tran vd avg v(vdds) from=18u to=20u
meas tran vh avg v(vddhs) from=18u to=20u
let pw = -(idd*vd + iddh*vh)*1000
let iddma = -idd*1000
let iddhua = -iddh*1e6
echo "power_mw = $&pw"
echo "idd_ma = $&iddma"
echo "iddh_ua = $&iddhua"
.endc
.end
