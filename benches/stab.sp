stab: two-port stability of the RX path, ANT to LNA_OUT
*-------------------------------------------------------------------------------
* stab.sp  Edwards-Sinsky mu of the RX path
*-------------------------------------------------------------------------------
.include ip/switchguard.sp
.param rxsel=1
.include benches/fixture.sp

*--- Ports, each behind 100 pF ------------------------------------------------------
V1     p1    0        dc 0  ac 1  portnum 1  z0 50
C1     p1    ANT      100p
V2     p2    0        dc 0  ac 0  portnum 2  z0 50
C2     p2    LNA_OUT  100p
Rtxp   TXIN  0        50

.control
op

* mu tends to 1 at both ends of the sweep, where the two-port is nearly lossless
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
