*-------------------------------------------------------------------------------
* esd_trig_extracted.sp  Drawn esd_trig with its wiring capacitance
*-------------------------------------------------------------------------------
* Capacitances: Magic's capacitance-only extraction of build/layout/esd_trig.gds
* (the run that signoff pex makes), summed for each pair of nets. Left out are
* the 73 fF from the six rppd bodies to VSS, which the rppd model already holds,
* and couplings under 0.1 fF. rb1 to rb3 and rd1 join the drawn resistor pieces.
.subckt esd_trig ANT ESDBUS ESD_N VDDH VSS
*--- Devices as drawn -----------------------------------------------------------
XDtrig   ESDBUS ANT VSS diodevdd_2kv
XCbus1   ESDBUS VSS  cap_cmim      w=58u    l=58u
XCbus2   ESDBUS VSS  cap_cmim      w=58u    l=58u
XRbus1   VDDH   rb1    VSS  rppd   w=0.5u   l=97u
XRbus2   rb1    rb2    VSS  rppd   w=0.5u   l=97u
XRbus3   rb2    rb3    VSS  rppd   w=0.5u   l=97u
XRbus4   rb3    ESDBUS VSS  rppd   w=0.5u   l=97u
XRdet1   ESDBUS rd1    VSS  rppd   w=0.5u   l=97u
XRdet2   rd1    rcd    VSS  rppd   w=0.5u   l=97u
XCdet1   rcd    VSS  cap_cmim      w=41u    l=41u
XCdet2   rcd    VSS  cap_cmim      w=41u    l=41u
XMp1     x     rcd ESDBUS ESDBUS sg13_hv_pmos  w=20u  l=0.45u  ng=2
XMn1     x     rcd VSS    VSS    sg13_hv_nmos  w=4u   l=0.45u
XMn2     ESD_N x   VSS    VSS    sg13_hv_nmos  w=40u  l=0.45u  ng=4
XMp2     ESD_N x   ESDBUS ESDBUS sg13_hv_pmos  w=10u  l=0.45u
XCesdn1  ESD_N  VSS  cap_cmim      w=25.8u  l=25.8u
XCesdn2  ESD_N  VSS  cap_cmim      w=25.8u  l=25.8u

*--- Wiring --------------------------------------------------------------------
Cw1   ANT     ESDBUS  17.3f
Cw2   ANT     VSS     16.0f
Cw3   ESDBUS  ESD_N   9.46f
Cw4   ESDBUS  VDDH    0.52f
Cw5   ESDBUS  rcd     9.38f
Cw6   ESDBUS  x       7.59f
Cw7   ESDBUS  VSS     45.5f
Cw8   ESD_N   rcd     2.86f
Cw9   ESD_N   x       1.64f
Cw10  ESD_N   VSS     19.5f
Cw11  VDDH    VSS     0.83f
Cw12  rcd     x       0.87f
Cw13  rcd     VSS     21.4f
Cw14  x       VSS     6.82f
Cw15  rd1     VSS     0.38f
Cw16  rb1     VSS     0.37f
Cw17  rb2     VSS     0.35f
Cw18  rb3     VSS     0.36f
.ends esd_trig
