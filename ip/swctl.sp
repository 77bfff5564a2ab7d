*-------------------------------------------------------------------------------
* swctl.sp  Routed mode logic, from the flow's netlist by flow/to_spice.py
*-------------------------------------------------------------------------------
* Written from 6_final.v; fill, decap and antenna cells carry no logic
* and are left out. Regenerate with make flow, never by hand.
.subckt swctl RX_SEL EN_RXSER EN_RXSH EN_TXSER EN_TXSH VDD VSS

X_0_      net2      net1    VDD  VSS  sg13g2_inv_2
Xinput1   net1      RX_SEL  VDD  VSS  sg13g2_buf_1
Xoutput2  EN_RXSER  net1    VDD  VSS  sg13g2_buf_1
Xoutput3  EN_RXSH   net2    VDD  VSS  sg13g2_buf_1
Xoutput4  EN_TXSER  net2    VDD  VSS  sg13g2_buf_1
Xoutput5  EN_TXSH   net1    VDD  VSS  sg13g2_buf_1

.ends swctl
