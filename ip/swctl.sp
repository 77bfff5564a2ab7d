* swctl: mode logic of the T/R switch, kit standard cells on VDD.
* Ports: RX_SEL EN_RXSER EN_RXSH EN_TXSER EN_TXSH VDD VSS
* RX (RX_SEL=1): RX series on, RX shunt off, TX series off, TX shunt on; TX (RX_SEL=0): the reverse.
*   EN_RXSER = EN_TXSH = RX_SEL, EN_RXSH = EN_TXSER = !RX_SEL.
* Each output has its own cell so that every enable sees one cell delay plus one inverter (buf_1 is two
* stages, inv_1 one): the few tens of ps of skew are nothing against the driver's ns-scale turn-off and
* 100 ns-scale turn-on (benches/drv.sp), so break-before-make is set in swdrv, not here.
* Loads: each output drives one swdrv input inverter (sg13_lv, about 3 fF), so _1 drive strength suffices.
.subckt swctl RX_SEL EN_RXSER EN_RXSH EN_TXSER EN_TXSH VDD VSS
Xbrs EN_RXSER RX_SEL VDD VSS sg13g2_buf_1   ; RX series enable follows RX_SEL
Xbth EN_TXSH  RX_SEL VDD VSS sg13g2_buf_1   ; TX shunt enable follows RX_SEL
Xirh EN_RXSH  RX_SEL VDD VSS sg13g2_inv_1   ; RX shunt enable is !RX_SEL
Xits EN_TXSER RX_SEL VDD VSS sg13g2_inv_1   ; TX series enable is !RX_SEL
.ends swctl
