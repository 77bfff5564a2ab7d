# Design review table

The project's own table of the findings of the design review of the plan (findings F1 to F11) and of the cases of
its second review (cases 1 to 3), each with the run or test that covers it and its state now. Figures come from
the schematic (no block is drawn yet), from the run named in each row: "signoff run" is
`signoff run signoff/switchguard.toml` as CI runs it, at the five corners of the specification.

| Finding | What it was | Run or test that covers it | State now |
|---|---|---|---|
| F1 | The trigger diode (dpantenna) could not charge the bus: ~8 kohm, ANT past 6 V within a ns | The kit's diodevdd_2kv as trigger with a 10 pF bus reservoir (ip/esd_trig.sp); the hbm bench prints ANT, ESDBUS and both RX gates at 0.5, 1, 2 and 5 ns and the bus at the current peak | Met: ANT peaks at 4.22 to 5.31 V over the five corners (signoff run, hbm). At tt 1 ns into the zap ANT is at 4.0 V and both RX gates at 2.0 to 2.4 V (hbm at tt, `make bench BENCH=hbm`) |
| F2 | The RX series is saturated during a zap; ANT = RXN + diode + Vgs(sat) | hbm at every corner; tx for the loss the size costs | Met: the RX series became 1.0 mm (not the plan's 2 mm, whose off capacitance cost TX loss) with a 2.4 mm shunt that holds RXN low; ANT 5.31 V at ss_hot, the worst corner (signoff run, hbm) |
| F3 | The RX shunt as first sized put the LNA gate above 3 V | hbm, gate_peak_v at every corner | Met: LNA gate 0.85 to 0.93 V (signoff run, hbm), RX shunt 2.4 mm |
| F4 | TXIN pulled the RF bias to ground; 8 dBm is 0.79 V peak | DC block inside the IP (16 pF), the TX shunt's source on VB, VB = 1.0 V from VDDH; the tx bench's TX port is DC-coupled (50 ohm to ground) and prints ANT's unforced level, its settled level, its trough and the off RX series' peak Vgs at every corner | Met: ANT's unforced level is VB; the settled trough is 0.14 V at ss_cold and 0.33 V at tt (signoff run, tx, row tx_ant_trough) |
| F5 | The trim did not hold over supply and temperature; the replica's mismatch overran the range | Cascoded 1:10 replica at the LNA's levels, 4-bit DAC in separate units, range -17.2 % / +17.0 % of target at 2.28 % a step (hand DC runs at tt); trim bench at five corners x 20 seeds | Met: worst error after trim 3.39 % at ff_hot, sample 15 (signoff run, trim); two design failures on the way (docs/failures.md 8 to 10) |
| F6 | With VDD low the drivers had no safe state | VDD-present detector on VDDH forcing series off and shunts on; the ramp bench prints the four gates and VDDH's current before VDD rises; the drv bench too | Met: 2 us after VDDH is up, with VDD at 0, both series gates are below 0.3 mV, the TX shunt's gate at VDDH and the RX shunt's rising through 2.7 to 3.5 V (its 205k turn-on); VDDH draws 35 to 94 uA, most of it the VB divider (signoff run, ramp, at the five corners) |
| F7 | The output tank detuned at the capacitor corners | An rppd across the tank for a loaded Q near 5; rx at all five corners | Met: RX gain 18.7 to 21.4 dB over the five corners (signoff run, rx) |
| F8 | The main bench would read TX loss before the RF nodes settled; CI time understated | main waits 15 us (5 tau of ANT's bias, once the bias network was made faster: docs/failures.md 13) after each change, prints ANT's level in each window, starts from 0 V supplies in both orders, tone windows of 70 ns | Met: main rows met at every corner, RX gain 18.7 dB and TX loss 1.48 dB at the worst (signoff run, main); ANT's level in the RX, TX and RX windows 1.008 / 1.009 / 1.009 V at tt. CI's wall time is in the issue note |
| F9 | In TX the off RX series' gate follows ANT's swing | tx prints its peak Vgs | Held and fixed: at ff_hot it rectified 28 uA and would have pulled ANT's trough below 0 V (docs/failures.md 11); a 0.5 pF gate-source capacitor brings Vgs to 0.16 V and the current to 1.9 uA at ff_hot (signoff run, tx) |
| F10 | Clamp leakage at ff, 125 C, 3.6 V estimated from tens of nA to 3 uA | leak at every process corner at 125 C and 3.6 V | Met: 0.33 uA at ff (signoff run, leak), clamp at L = 0.45u |
| F11 | The pull-ups feed the unpowered drivers' drain-well diodes; the clamp's detector draws from the bus | 5k in the bus-to-VDET feed; 200k (400k for the RX series) in each driver's PMOS leg; hbm prints the bus at the current peak | Met: hbm rows met at every corner with the drivers in circuit (signoff run, hbm) |
| Case 1 | Break-before-make fails with turn-on through Rg + 3 Rg | drv bench, margins read at 0.7 V and 0.4 V; rows bbm_rx_to_tx and bbm_tx_to_rx; main prints ANT's least value after each change | Held and fixed (docs/failures.md 2, 3 and 17): margins at 0.4 V of 57 ns (RX to TX, ff_cold) and 15.6 ns (TX to RX, ff_hot) at the worst corners (signoff run, drv) |
| Case 2 | TX tone runs end before the bias and detector nodes settle | tx bench: the rectified current is measured and preset, ANT, ESDBUS and VDET drifts printed; row tx_ant_trough | Held and fixed (docs/failures.md 11): ANT's settled trough at least 0.14 V (ss_cold), residual drift of ANT 1.2 mV/us at ff_hot (signoff run, tx) |
| Case 3 | No bench shows the receiver working after power-up | main starts from 0 V in both supply orders, measures RX gain after power-up and after the TX-to-RX change, prints VDD's current; row rx_alive_after_powerup | Held and fixed (docs/failures.md 15): the bias had a dead state at ss_cold; with its start-up the receiver works after power-up at every corner (signoff run, main) |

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
