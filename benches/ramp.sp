ramp: VDDH ramps over 10 us with VDD low, then VDD comes up in RX
*-------------------------------------------------------------------------------
* ramp.sp  Clamp gate and switch gates through power-up
*-------------------------------------------------------------------------------
.include ip/switchguard.sp
.param tvdd=14u
.include benches/powerup_fixture.sp

.control
save v(xdut.xclamp.gate) v(xdut.xsw.grs) v(xdut.xsw.grh) v(xdut.xsw.gts) v(xdut.xsw.gth) i(vddh) v(vddh)
tran 5n 25u 0 20n

* clamp gate over the whole run
meas tran cg max v(xdut.xclamp.gate)
echo "clamp_gate_v = $&cg"

* safe state: VDDH up, VDD still low
meas tran grs10 find v(xdut.xsw.grs) at=10u
meas tran grh10 find v(xdut.xsw.grh) at=10u
meas tran gts10 find v(xdut.xsw.gts) at=10u
meas tran gth10 find v(xdut.xsw.gth) at=10u
meas tran grs12 find v(xdut.xsw.grs) at=12u
meas tran grh12 find v(xdut.xsw.grh) at=12u
meas tran gts12 find v(xdut.xsw.gts) at=12u
meas tran gth12 find v(xdut.xsw.gth) at=12u
meas tran grsmx max v(xdut.xsw.grs) from=0 to=14u
meas tran gtsmx max v(xdut.xsw.gts) from=0 to=14u
let ih = -i(vddh)*1e6
meas tran ih10 avg ih from=9.5u to=10u
meas tran ih12 avg ih from=12u to=14u
meas tran ihpk max ih from=0 to=14u

* RX once VDD is up
meas tran grs25 find v(xdut.xsw.grs) at=25u
meas tran grh25 find v(xdut.xsw.grh) at=25u
meas tran gts25 find v(xdut.xsw.gts) at=25u
meas tran gth25 find v(xdut.xsw.gth) at=25u
.endc
.end
