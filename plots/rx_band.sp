rx_band: RX gain, noise figure and match from 2.3 to 2.6 GHz
*-------------------------------------------------------------------------------
* rx_band.sp  RX gain, noise figure and match across the band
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
set wr_singlescale
set wr_vecnames
option numdgt=7

* gain against the incident wave, half the port EMF; S11 at the board plane
ac lin 31 2.3G 2.6G
let gain_db = 20*log10(mag(v(lna_out))/0.5)
let s11_db = 20*log10(mag(2*v(p) - 1))
wrdata rx_band_ac.dat gain_db s11_db
meas ac gain_2g44_db find gain_db at=2.44G
meas ac s11_band_db max s11_db from=2.40G to=2.48G

* noise referred to the port EMF; point 14 is 2.44 GHz
noise v(lna_out) Vsrc lin 31 2.3G 2.6G
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata rx_band_nf.dat nf_db
let nf = nf_db[14]
echo "nf_2g44_db = $&nf"
.endc
.end
