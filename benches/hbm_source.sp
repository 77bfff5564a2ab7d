*-------------------------------------------------------------------------------
* hbm_source.sp  Human-body-model tester, JS-001 network
*-------------------------------------------------------------------------------
* A bench part, not IP: the relay is an ideal switch. Cr and Ls are set so that
* 1 kV into a short peaks at the nominal 0.670 A (tests/test_hbm.py).
.subckt hbm_source OUT GND vzap=1000

*--- Body ----------------------------------------------------------------------
Chbm   hv    GND   100p   ic={vzap}
Rhbm   a     b     1500

*--- Relay ---------------------------------------------------------------------
Srel   hv    a     coil   GND   hbm_relay                ; closes at 1 ns
Vcoil  coil  GND   pwl(0 0 1n 0 1.1n 1)
.model hbm_relay sw vt=0.5 vh=0 ron=0.1 roff=1e12

*--- Tester parasitics ----------------------------------------------------------
Cb     a     GND   2p                                     ; relay and wiring
Cr     a     b     1.25p                                  ; resistor stray, sets the 0.670 A peak
Ls     b     OUT   6u                                     ; loop, 4 ns rise into a short
Ct     OUT   GND   6p                                     ; test board at the zapped pin
.ends hbm_source
