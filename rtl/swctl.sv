//------------------------------------------------------------------------------
// swctl.sv  T/R mode logic for the switch drivers
//------------------------------------------------------------------------------
module swctl (
  input  logic RX_SEL,
  output logic EN_RXSER,
  output logic EN_RXSH,
  output logic EN_TXSER,
  output logic EN_TXSH
);

  // RX: RX series and TX shunt on; TX: RX shunt and TX series on
  assign EN_RXSER = RX_SEL;
  assign EN_TXSH  = RX_SEL;
  assign EN_RXSH  = ~RX_SEL;
  assign EN_TXSER = ~RX_SEL;

endmodule
