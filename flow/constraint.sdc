#-------------------------------------------------------------------------------
# constraint.sdc  Virtual clock and port budgets of the mode logic
#-------------------------------------------------------------------------------
current_design swctl

# The logic has no clock pin: RX_SEL and the enables are timed against a
# virtual clock, so no clock net and no tree exist. Its 10 ns is nominal, as
# RX_SEL moves once a burst and the drivers take 100 ns to turn a switch on.
set clk_period 10.0
create_clock -name vclk -period $clk_period

#--- Ports ---------------------------------------------------------------------
set inputs  [get_ports RX_SEL]
set outputs [get_ports {EN_RXSER EN_RXSH EN_TXSER EN_TXSH}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs

set_input_delay  -clock vclk -max 2.0 $inputs
set_input_delay  -clock vclk -min 0.1 $inputs
set_output_delay -clock vclk -max 2.0 $outputs
set_output_delay -clock vclk -min 0.0 $outputs

#--- Derates -------------------------------------------------------------------
set_timing_derate -early 0.95
set_timing_derate -late  1.05
