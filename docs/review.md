# Design review table

The project's own table of the findings of the design review of the plan (findings F1 to F11) and of the cases of
its second review (cases 1 to 3), each with the run or test that covers it and its state now. Figures come from
the schematic (no block is drawn yet), from the run named in each row: "signoff run" is
`signoff run signoff/switchguard.toml` as CI runs it, at the five corners of the specification.

| Finding | What it was | Run or test that covers it | State now |
|---|---|---|---|
F1_ROW
F2_ROW
F3_ROW
F4_ROW
F5_ROW
F6_ROW
F7_ROW
F8_ROW
F9_ROW
F10_ROW
F11_ROW
C1_ROW
C2_ROW
C3_ROW

## The second review's cases

The second review of the plan (by reading, nothing simulated) raised three cases. Each was run; each held for the
plan, and each is now a row of the project's configuration as well as a line above:

- Case 1, break-before-make: held. The plan's turn-on through Rg + 3 Rg overlaps; so did 20 Rg with real gate
  loads. Rows `bbm_rx_to_tx` and `bbm_tx_to_rx` (drv bench) hold both margins, read at 0.4 V, above 0.
- Case 2, TX tone runs ending before the DC levels settle: held. The off RX series rectified 28 uA at ff_hot and
  ANT's settled trough would have been below 0 V. Row `tx_ant_trough` (tx bench, with ANT's level settled).
- Case 3, no bench showing the receiver working after power-up: held. The bias had a dead state that the main bench
  found at ss_cold after power-up in both supply orders. Row `rx_alive_after_powerup` (main bench, VDD current
  after power-up), besides the locked main rows.
