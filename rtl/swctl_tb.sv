//------------------------------------------------------------------------------
// swctl_tb.sv  Self-checking bench of the mode logic
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module swctl_tb;

  // Switch states, {RX series, RX shunt, TX series, TX shunt}
  localparam logic [3:0] RX_STATE   = 4'b1001;
  localparam logic [3:0] TX_STATE   = 4'b0110;
  localparam logic [3:0] SAFE_STATE = 4'b0101;

  logic       rx_sel;
  logic       vdd_on;
  logic [3:0] enables;
  logic [3:0] at_drivers;
  int         failures;
  int         checks;

  swctl dut (
    .RX_SEL   (rx_sel),
    .EN_RXSER (enables[3]),
    .EN_RXSH  (enables[2]),
    .EN_TXSER (enables[1]),
    .EN_TXSH  (enables[0])
  );

  // Without VDD the cells are unpowered and every enable sits at 0 V. That mode
  // checks swdrv's forced state and the enables' polarity (TX series off at 0 V),
  // not the cells themselves.
  assign at_drivers = vdd_on ? enables : 4'b0000;

  //--- Reference model ---------------------------------------------------------
  function automatic logic [3:0] mode_state(input logic vdd, input logic select);
    if (!vdd)
      return SAFE_STATE;
    return select ? RX_STATE : TX_STATE;
  endfunction

  // swdrv without VDD forces RX series off and both shunts on; TX series follows its enable
  function automatic logic [3:0] driver_state(input logic vdd, input logic [3:0] enable);
    if (!vdd)
      return {1'b0, 1'b1, enable[1], 1'b1};
    return enable;
  endfunction

  //--- Checks ------------------------------------------------------------------
  task automatic check(input string step);
    logic [3:0] expected;
    logic [3:0] state;

    expected = mode_state(vdd_on, rx_sel);
    state    = driver_state(vdd_on, at_drivers);
    checks  += 1;

    if (state !== expected) begin
      failures += 1;
      $display("%0t %s: switches %b, expected %b (vdd %b, RX_SEL %b)",
               $time, step, state, expected, vdd_on, rx_sel);
    end
    if (state[3] && state[1]) begin
      failures += 1;
      $display("%0t %s: both series switches on", $time, step);
    end
    if ((state[3] && state[2]) || (state[1] && state[0])) begin
      failures += 1;
      $display("%0t %s: a series and its shunt on together", $time, step);
    end
  endtask

  task automatic apply(input logic vdd, input logic select, input string step);
    vdd_on = vdd;
    rx_sel = select;
    #1 check(step);
  endtask

  //--- Sequence ----------------------------------------------------------------
  initial begin
    $timeformat(-9, 3, " ns", 0);
    failures = 0;
    checks   = 0;

    apply(1'b0, 1'b0, "unpowered, RX_SEL low");
    apply(1'b0, 1'b1, "unpowered, RX_SEL high");
    apply(1'b1, 1'b1, "power-up into RX");
    apply(1'b1, 1'b0, "RX to TX");
    apply(1'b1, 1'b1, "TX to RX");
    apply(1'b1, 1'b1, "RX held");
    apply(1'b0, 1'b1, "VDD lost in RX");
    apply(1'b1, 1'b0, "power-up into TX");
    apply(1'b1, 1'b0, "TX held");
    apply(1'b0, 1'b0, "VDD lost in TX");
    apply(1'b1, 1'b1, "power-up into RX again");

    for (int step = 0; step < 16; step++)
      apply(1'b1, step[0] ^ step[2], "toggling");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
