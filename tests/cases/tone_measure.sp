tone_measure: known-answer signals through the main bench's tone read
*-------------------------------------------------------------------------------
* tone_measure.sp  Known signals through the main bench's tone read
*-------------------------------------------------------------------------------
* Known answers, read over exactly 20 periods from 30 ns:
*   v(a): 0.70803 V peak at 2.44 GHz on 0.2 V DC        -> amplitude 0.70803 V, il_db = 1.000 dB, DC 0.2 V
*   v(b): 0.1 V peak, 90 degrees later, on 1.2 V DC      -> gain_db = 20 log10(0.1/0.01) = 20.000 dB
* The 1.2 V on v(b) makes a read a few ps long show in the gain.
Va a 0 SIN(0.2 0.70803 2.44e9 0 0 0)
Vb b 0 SIN(1.2 0.1 2.44e9 0 0 90)
Ra a 0 50
Rb b 0 50
.options method=trap
.control
tran 0.1n 40n 0 8.9p
let w = 2*pi*2.44e9
let tread = 20/2.44e9

*--- Amplitude, loss and DC of v(a) ---------------------------------------------
let vc = v(a)*cos(w*time)
let vs = v(a)*sin(w*time)
meas tran a2c integ vc from=30n to=38.1967213115n
meas tran a2s integ vs from=30n to=38.1967213115n
let atx = 2/tread*sqrt(a2c^2+a2s^2)
let tx2 = 10*log10(6.3096e-3/(atx^2/100))
meas tran adci integ v(a) from=30n to=38.1967213115n
let adc = adci/tread
echo "amp_a_v = $&atx"
echo "il_db = $&tx2"
echo "dc_a_v = $&adc"

*--- Gain of v(b) against 10 mV ------------------------------------------------
let bc = v(b)*cos(w*time)
let bs = v(b)*sin(w*time)
meas tran b2c integ bc from=30n to=38.1967213115n
meas tran b2s integ bs from=30n to=38.1967213115n
let rx = 20*log10(2/tread*sqrt(b2c^2+b2s^2)/0.01)
echo "gain_db = $&rx"
.endc
.end
