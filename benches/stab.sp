stab: two-port stability of the RX path, ANT to LNA_OUT, 0.01 to 100 GHz
* mu_min = least over 0.01 to 100 GHz of mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|), D = S11 S22 - S12 S21
* (Edwards-Sinsky: mu > 1 is unconditional stability). Port 1 at ANT behind the board's 100 pF, port 2 at LNA_OUT
* behind 100 pF, both 50 ohm; the mixer input stays on LNA_OUT as part of the two-port. RX mode, trim mid code.
.include ip/switchguard.sp
.param rxsel=1
.include benches/rx_fixture.sp
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
C1 p1 ANT 100p
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
C2 p2 LNA_OUT 100p
.control
op
sp dec 40 10meg 100G
let d = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - d*conj(s_1_1)) + mag(s_1_2*s_2_1))
meas sp mu_min min mu
sp lin 9 2.40G 2.48G
let d = s_1_1*s_2_2 - s_1_2*s_2_1
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - d*conj(s_1_1)) + mag(s_1_2*s_2_1))
meas sp mu_band_min min mu
.endc
.end
