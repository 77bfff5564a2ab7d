*-------------------------------------------------------------------------------
* pad.sp  RF bond pad, 60 fF with Q of 20
*-------------------------------------------------------------------------------
.subckt pad PAD VSS
C1  PAD  m    60f                                                 ; plate to substrate
R1  m    VSS  54                                                  ; substrate loss, Q 20 at 2.44 GHz
.ends pad
