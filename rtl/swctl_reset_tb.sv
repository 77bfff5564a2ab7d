//------------------------------------------------------------------------------
// swctl_reset_tb.sv  Power-up test: no unknown output
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module swctl_reset_tb;

  // The logic has no reset and no state. Its reset test is therefore that every
  // output is a known 0 or 1 within SETTLE_NS of RX_SEL being driven, and stays
  // known, through every mode change, for as long as RX_SEL is. Before that RX_SEL
  // floats at power-up and the outputs are not judged.
  localparam real FLOAT_NS  = 20.0;
  localparam real SETTLE_NS = 1.0;
  localparam real STEP_NS   = 0.1;
  localparam int  HOLD      = 50;

  logic       rx_sel;
  logic [3:0] enables;
  logic       judged;
  int         unknown_outputs;
  int         samples;

  swctl dut (
    .RX_SEL   (rx_sel),
    .EN_RXSER (enables[3]),
    .EN_RXSH  (enables[2]),
    .EN_TXSER (enables[1]),
    .EN_TXSH  (enables[0])
  );

  //--- Unknown-output monitor --------------------------------------------------
  task automatic sample();
    samples += 1;
    for (int bit_index = 0; bit_index < 4; bit_index++)
      if ($isunknown(enables[bit_index])) begin
        unknown_outputs += 1;
        $display("%0t: output %0d is %b with RX_SEL %b", $realtime, bit_index, enables[bit_index], rx_sel);
      end
  endtask

  always @(enables)
    if (judged)
      sample();

  task automatic hold_for(input int steps);
    repeat (steps) #(STEP_NS) sample();
  endtask

  //--- Power-up and modes ------------------------------------------------------
  initial begin
    $timeformat(-9, 3, " ns", 0);
    judged          = 1'b0;
    unknown_outputs = 0;
    samples         = 0;
    rx_sel          = 1'bz;

    #(FLOAT_NS) rx_sel = 1'b1;
    #(SETTLE_NS) judged = 1'b1;
    hold_for(HOLD);

    rx_sel = 1'b0;
    hold_for(HOLD);
    rx_sel = 1'b1;
    hold_for(HOLD);

    // Float and drive again, into TX this time
    judged = 1'b0;
    rx_sel = 1'bx;
    #(FLOAT_NS) rx_sel = 1'b0;
    #(SETTLE_NS) judged = 1'b1;
    hold_for(HOLD);

    if (samples == 0)
      unknown_outputs += 1;
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
