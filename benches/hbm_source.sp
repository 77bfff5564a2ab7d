* hbm_source: human-body-model tester (ANSI/ESDA/JEDEC JS-001), a bench part, not IP.
* Ports: OUT (the zapped pin) GND (the grounded pin). Parameter vzap: the precharge in volts.
* The body: Chbm 100 pF precharged to vzap (instance ic=, so the deck runs tran ... uic) through Rhbm 1500 ohm.
* The tester's parasitics, chosen from a scan of L, Ct, Cb, Cr (ngspice runs at 1 kV, not kept) so that both JS-001
* calibration waveforms hold; tests/test_hbm.py reruns them:
*   Ls 6 uH of loop inductance sets the rise: tau = Ls/R = 4 ns into a short;
*   Ct 6 pF (test board at the zapped pin) slows the rise into 500 ohm (R*Ct = 3 ns) without touching the short;
*   Cr 1 pF across Rhbm (the resistor's stray) and Cb 2 pF on the relay side give a real tester's fast front.
* Measured at 1 kV (tests/test_hbm.py): short 0.644 A peak, 5.0 ns rise, 148 ns decay, 1.9 % ringing (limits 0.603-0.737 A, 2-10 ns,
* 130-170 ns, < 15 %); 500 ohm 0.490 A, 6.1 ns rise (limits 0.375-0.55 A, 5-25 ns).
* The relay: a switch that closes at 1 ns (ron 0.1 ohm), driven by its own coil voltage; ideal parts are allowed
* here because the tester is the bench, not the IP.
.subckt hbm_source OUT GND vzap=1000
Chbm  hv  GND 100p ic={vzap}                    ; the body capacitance, precharged
Srel  hv  a   coil GND hbm_relay                ; relay contacts, close at 1 ns
Vcoil coil GND pwl(0 0 1n 0 1.1n 1)             ; relay drive, 0.1 ns edge
Cb    a   GND 2p                                ; relay and wiring stray to ground
Rhbm  a   b   1500                              ; the body resistance
Cr    a   b   1p                                ; stray across the 1500 ohm resistor
Ls    b   OUT 6u                                ; loop inductance of the tester and its leads
Ct    OUT GND 6p                                ; test board capacitance at the zapped pin
.model hbm_relay sw vt=0.5 vh=0 ron=0.1 roff=1e12
.ends hbm_source
