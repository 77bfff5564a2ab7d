rx: RX gain, noise figure and input match of the whole front end at 2.44 GHz
* gain_db = 20 log10 |v(LNA_OUT)| / |v(incident)|, incident = half the port EMF (ac 1 -> 0.5) at 2.44 GHz.
* nf_db   = 10 log10 (inoise^2 / (4 k 290 K 50 ohm)) at 2.44 GHz: .noise refers the total output noise to the port
*           source; the port resistor is the only 290 K source (instance temp=-10.15 gives 290 K in ngspice 45).
* s11_db  = worst of 20 log10 |2 v(p)/EMF - 1| over 2.40 to 2.48 GHz, reference plane at the board (behind 100 pF).
* The whole circuit in RX mode (RX_SEL = 1, trim at its mid code, IREF 50 uA); the operating point is found with
* the drivers' level shifters seeded to RX by .nodeset (a metastable level shifter would void the figures).
.include ip/switchguard.sp
.param rxsel=1
.include benches/rx_fixture.sp
Vsrc  s 0 dc 0 ac 1
Rport s p 50 temp=-10.15
Cboard p ANT 100p
.control
op
ac lin 9 2.40G 2.48G
let s11 = 20*log10(mag(2*v(p) - 1))
meas ac s11_db max s11
let g = 20*log10(mag(v(lna_out))/0.5)
meas ac gain_db find g at=2.44G
noise v(lna_out) Vsrc lin 3 2.43G 2.45G
setplot noise1
let nfv = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
* meas does not read noise results: the middle of the three points is 2.44 GHz
let nf = nfv[1]
echo "nf_db = $&nf"
.endc
.end
