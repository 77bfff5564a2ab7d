rx: RX gain, noise figure and input match at 2.44 GHz
*-------------------------------------------------------------------------------
* rx.sp  RX gain, noise figure and input match
*-------------------------------------------------------------------------------
.include ip/switchguard.sp
.param rxsel=1
.include benches/fixture.sp

*--- Antenna port and idle TX port ------------------------------------------------
* The port resistor is the only noise source at 290 K: an instance temp of
* -10.15 gives 290 K in ngspice 45 whatever the circuit temperature.
Vsrc   s     0     dc 0  ac 1
Rport  s     p     50    temp=-10.15
Cboard p     ANT   100p
Rtxp   TXIN  0     50

.control
op

* gain against the incident wave, half the port EMF; S11 at the board plane
ac lin 9 2.40G 2.48G
let s11 = 20*log10(mag(2*v(p) - 1))
meas ac s11_db max s11
let g = 20*log10(mag(v(lna_out))/0.5)
meas ac gain_db find g at=2.44G

* noise referred to the port EMF; the middle point is 2.44 GHz
noise v(lna_out) Vsrc lin 3 2.43G 2.45G
setplot noise1
let nfv = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf = nfv[1]
echo "nf_db = $&nf"
.endc
.end
