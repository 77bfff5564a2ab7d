model_known: port, series and shunt resistors, all at 290 K
*-------------------------------------------------------------------------------
* model_known.cir  Resistive network for the model bench's measurements
*-------------------------------------------------------------------------------
Vsrc   s    0    dc 0  ac 1
Rport  s    p    50    temp=-10.15
Rser   p    out  50    temp=-10.15
Rsh    out  0    100   temp=-10.15
Iprobe 0    out  dc 0  ac 0
