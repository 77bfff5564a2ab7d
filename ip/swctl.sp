*-------------------------------------------------------------------------------
* swctl.sp  T/R mode logic, kit standard cells
*-------------------------------------------------------------------------------
.subckt swctl RX_SEL EN_RXSER EN_RXSH EN_TXSER EN_TXSH VDD VSS

*--- One cell an enable ---------------------------------------------------------
* Tens of ps of skew are nothing beside the drivers' ns turn-off and 100 ns
* turn-on, so break-before-make is left to swdrv.
Xbrs  EN_RXSER  RX_SEL  VDD  VSS  sg13g2_buf_1
Xbth  EN_TXSH   RX_SEL  VDD  VSS  sg13g2_buf_1
Xirh  EN_RXSH   RX_SEL  VDD  VSS  sg13g2_inv_1
Xits  EN_TXSER  RX_SEL  VDD  VSS  sg13g2_inv_1
.ends swctl
