power: RX power from VDD and VDDH, settled after power-up
*-------------------------------------------------------------------------------
* power.sp  RX power from both rails
*-------------------------------------------------------------------------------
* Read from a settled transient after power-up, with the reference current
* drawn from VDD, averaged over 28 to 30 us.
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
