tone_measure: known-answer signals through the main bench's tone measurements
*-------------------------------------------------------------------------------
* tone_measure.sp  Known signals through the main bench's tone read
*-------------------------------------------------------------------------------
* The method of main.sp, on its stepping. Known answers:
*   v(a): 0.70803 V peak at 2.44 GHz on 0.2 V DC        -> amplitude 0.70803 V, il_db = 1.000 dB
*   v(b): 0.1 V peak, 90 degrees later, on 0.5 V DC      -> gain_db = 20 log10(0.1/0.01) = 20.000 dB
Va a 0 SIN(0.2 0.70803 2.44e9 0 0 0)
Vb b 0 SIN(0.5 0.1 2.44e9 0 0 90)
.param per=4.0983607e-10 tg={per/8}
Vg1 g1 0 PULSE(0 1m 0 {tg} {tg} {tg} {4*tg} 488)
Rg1 g1 0 1meg
Ra a 0 50
Rb b 0 50
.control
tran 0.1n 100n 0 20n
let w = 2*pi*2.44e9
let t0 = 30n
let t1 = t0 + 80*4.0983607e-10
let vc = v(a)*cos(w*time)
let vs = v(a)*sin(w*time)
meas tran a2c integ vc from=$&t0 to=$&t1
meas tran a2s integ vs from=$&t0 to=$&t1
let atx = 2/(t1-t0)*sqrt(a2c^2+a2s^2)
let tx2 = 10*log10(6.3096e-3/(atx^2/100))
echo "amp_a_v = $&atx"
echo "il_db = $&tx2"
let bc = v(b)*cos(w*time)
let bs = v(b)*sin(w*time)
meas tran b2c integ bc from=$&t0 to=$&t1
meas tran b2s integ bs from=$&t0 to=$&t1
let rx = 20*log10(2/(t1-t0)*sqrt(b2c^2+b2s^2)/0.01)
echo "gain_db = $&rx"
.endc
.end
