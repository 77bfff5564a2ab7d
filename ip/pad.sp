* pad: lumped RF bond pad, PAD to VSS: 60 fF with Q = 20 at 2.44 GHz.
* Rs = 1/(Q*2*pi*f*C) = 1/(20*2*pi*2.44e9*60f) = 54 ohm. Outside the drawn core.
.subckt pad PAD VSS
C1 PAD m 60f                     ; pad plate to substrate, estimated
R1 m VSS 54                      ; substrate loss for Q = 20 at 2.44 GHz
.ends pad
