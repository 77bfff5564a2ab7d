SwitchGuard design review
=========================

The design was reviewed four times: before any circuit existed (findings F1 to F11), again by cases worked
step by step (cases 1 to 3), the first landed circuit with short runs at one corner (R1 to R4), and the signed-off
front end's trim with runs of 200 and more mismatch samples at ff (T1 to T4). T5 came from reading the trim at the
IP's pins, and L1 to L4 from a rule check of the drawn blocks on a clean checkout, beyond what signoff's DRC shows.
The table below gives each failing case, its severity, the fix or the reason for none, and the test or run that
covers it now. "CI" is ``signoff run signoff/switchguard.toml`` at the five corners, with the switch, trigger,
clamp and drivers extracted from their layouts and the LNA, bias, logic, coils and pads as schematics; a block's
own configuration (for example ``signoff/trsw.toml``) runs its DRC, LVS and block rows. Figures are those of the
CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - F1
     - The kit's dpantenna cannot charge the ESD bus in time (about 8 kohm forward), so ANT passes 6 V within a
       nanosecond of a 1 kV zap.
     - Serious
     - Trigger is the kit's forward-modelled diodevdd_2kv, with a 10 pF bus reservoir.
     - hbm rows (ANT 5.03 V at ss_hot); the hbm bench prints ANT, the bus and both RX gates over the first 5 ns;
       esd_trig_fire in the trigger's own configuration.
   * - F2
     - The RX series carries the zap saturated, its gate a diode drop under ANT.
     - Serious
     - RX series sized for the zap current: 1.4 mm.
     - hbm rows at every corner.
   * - F3
     - The RX shunt as first sized lifts RXN, and the LNA gate with it, above 3 V.
     - Serious
     - RX shunt 2.4 mm.
     - hbm_gate (0.97 V worst).
   * - F4
     - TXIN's port pulls the RF bias to ground; the 8 dBm tone's trough forward-biases drain junctions.
     - Serious
     - 32 pF DC block inside the IP, the TX shunt's source on a decoupled VB, VB from VDDH.
     - tx_ant_trough and tx_ant_trough_vswr2 rows; tx prints the off RX series' peak Vgs.
   * - F5
     - The held trim code drifts over supply and temperature, and the replica's mismatch overruns the range.
     - Serious
     - Cascoded replica at the LNA's levels, a DAC of separate unit instances, now 1:5 with the reach set by a
       200-sample population (T1) and the drift cut at its causes (T2). Production trim picks the code from two
       readings (T3).
     - trim_error with the production trim script, five corners by 20 samples; trim_dnl; the end codes in
       tests/test_trim_tool.py; trim at the crossings (doc/crossings.md); the population and the model's record
       (doc/trim_record.md).
   * - F6
     - With VDD low the drivers have no safe state.
     - Serious
     - VDD-present detector forcing series off and shunts on.
     - ramp and drv print the four gates before VDD rises; swdrv's own rows swdrv_safe_*.
   * - F7
     - The output tank detunes at the capacitor corners.
     - Serious
     - A 270 ohm rppd holds the loaded Q near 5.
     - rx_gain at every corner (19.26 dB worst).
   * - F8
     - TX loss read before the bias and detector nodes settle; CI time understated.
     - Serious
     - main waits five time constants of ANT's bias after each change and prints ANT's level in each window.
     - main_rx and main_tx rows; CI's wall and CPU time in the README, each bench's CPU time a corner in
       ``doc/ci_time.md``.
   * - F9
     - In TX the off RX series' gate follows ANT's swing and rectifies.
     - Check
     - 0.5 pF gate-source capacitor on the RX series.
     - tx prints the peak Vgs and the rectified current; tx_ant_trough rows.
   * - F10
     - Clamp leakage at ff, 125 C, 3.6 V uncertain by two orders.
     - Check
     - Measured; the clamp stays at L 0.45 um.
     - leakage row (0.34 uA worst); clamp_leakage in the clamp's configuration.
   * - F11
     - In a zap the pull-ups feed the unpowered drivers' drain-well diodes, and the clamp's detector draws from the
       bus.
     - Check
     - 5k in the bus-to-VDET feed, 200k and 400k in the drivers' turn-on legs.
     - hbm prints the bus at the current peak; hbm rows.
   * - Case 1
     - Break-before-make fails with turn-on through Rg plus 3 Rg.
     - Serious
     - Turn-on through 200k (400k on the RX series), and a 3 pF capacitor on the driver side of the TX shunt's
       gate resistor.
     - Rows bbm_rx_to_tx, bbm_tx_to_rx, bbm_tx_pair_rx_to_tx, bbm_tx_pair_tx_to_rx, read at 0.4 V; swdrv's own
       rows; 20 mismatch samples at ff_cold and ff_hot (doc/crossings.md).
   * - Case 2
     - TX tone runs end before ANT's DC level settles.
     - Serious
     - The tx bench presets the rectified current and reads its figures once ANT is settled.
     - tx_settled_ant and tx_settled_bus rows (at most 2 mV/us).
   * - Case 3
     - No bench shows the receiver working after power-up.
     - Serious
     - main starts both supplies from 0 V in both orders.
     - startup row (VDD current in RX after power-up, 5.67 mA worst).
   * - R1
     - With the zap path's metal resistance and a nominal tester, ANT peaks near 6 V at ss_hot (5.85 V at 1 ohm,
       6.2 V at the JS-001 upper bound).
     - Serious
     - The tester is set to the nominal 0.670 A into a short; the zap path runs in the top metals, its resistance
       from the drawn widths carried at the top level (0.21 ohm); RX series 1.4 mm.
     - hbm at ss_hot: 5.03 V with the extracted core (CI); 5.31 V at 0.733 A with the extracted core
       (``signoff sim signoff/switchguard.toml hbm --corner ss_hot --at vzap=1100``; 5.64 V on the schematic of
       the earlier 1.1 mm RX series); tests/test_hbm.py holds the tester at 0.670 A.
   * - R2
     - TX loss 1.51 dB at ss_hot with 0.5 ohm in the TX path.
     - Serious
     - The TX series' loss came from its channel's coupling to the substrate, which the many-finger kit model hid;
       the switch is simulated finger by finger, the TX series is 0.8 mm and a 3 nH coil behind a DC block on ANT
       resonates the switch's capacitance.
     - tx_il: 1.15 dB at ss_hot with the extracted switch and 0.20 ohm of TX path resistance (CI).
   * - R3
     - VB is 0.91 V at VDDH 3.0 V, and a 2:1 antenna mismatch takes ANT's trough below 0 V.
     - Serious
     - VB divider 36k / 20k, 1.07 V at 3.0 V.
     - tx_ant_trough_vswr2 row, 100 ohm antenna at ss_cold and at ff, 125 C, 1.08 V, 3.0 V.
   * - R4
     - tx's settled figures come from a non-DC operating point, and rx finds none at ss, -40 C, VDDH 3.6 V.
     - Serious
     - Cause: the bias block's self-referred cascode gate (a dead state and a loop that defeats gmin stepping)
       together with the drivers' latches (which defeat source stepping). The cascode gates now sit on IREF; the
       extracted resistor bodies get 1e12 ohm to ground. tx settles by a preset current and fails its rows when
       ANT or ESDBUS still drifts by more than 2 mV/us.
     - rx and stab at the five corners and at ss, -40 C, 1.32 V, 3.6 V (doc/crossings.md), all by gmin stepping;
       tx_settled_ant and tx_settled_bus rows.
   * - T1
     - The DAC's upward reach is short: over 245 ff samples the mid-code current spans -17.5 % to +15.5 % (sd
       5.4 %) and code 15 adds +16.1 %, so ff_cold sample 149 ends at 4.31 %.
     - Serious
     - The spread is cut at its cause, the kit's one L draw an instance on the 0.13 um devices: M1 in two
       instances, the replica 1:5 in six. The mid-code current spreads by 4.0 % with the reference's +-5 %, and its
       3.5 sigma ends lie within codes 0 and 15 (step 1.93 %). Failure 32.
     - ``make trim-population`` (200 samples at ss_cold and ff_hot with IREF at 47.5 and 52.5 uA,
       doc/trim_record.md): worst 2.14 %; trim_error in CI.
   * - T2
     - The held code's drift to ff_hot (+2.19 % mean, +3.32 % worst) adds to half a step, so ff_hot sample 23 with
       the reference at 51.8 uA ends at 4.25 %.
     - Serious
     - The drift is cut at its causes (no switch in the DAC's current path, a stacked-diode reference mirror, no
       cascode on the sink) to +0.89 % mean at ff_hot, and the 27 C code is aimed 0.4 % low, which centres the
       drift over the corners (-0.47 % to +0.89 %). Failure 32.
     - ``make trim-population``: worst 2.14 % at ff_hot; the drift table in doc/design.md, section 6.
   * - T3
     - The production trim's law takes a step of 2.260 % where a part at ff has 2.305 +- 0.035 %, so 12 of 245 parts
       get a code one off (ff_hot sample 23 with the reference at 52.0 uA: 4.66 %).
     - Serious
     - A second reading at the code that the first gives, and the code nearest the aimed target on the line through
       the two readings. Failure 33.
     - tests/test_trim_tool.py: the review's parts (``tests/cases/trim_review_parts.csv``, currents of the earlier
       bias) each get their nearest code, a part whose step is 5 % off nominal, both end codes; the trim bench runs
       the script as a tester would, in CI and in the population.
   * - T4
     - The model's trim record claims 100 % yield with a worst of 3.44 % at ff_hot, where 16 of 245 transistor
       samples are above it.
     - Serious
     - The record fits the ratio spread, the DAC's span error and each part's drift to transistor samples of a
       draw of its own (``--seed 2``), trims each part with the two readings of production, and sets the result
       beside the 200-sample population. Failure 34.
     - ``make trim-record`` (doc/trim_record.md).
   * - T5
     - Trim reads the LNA's own current, which no pin offers; given the VDD pin's, it sets code 0, 12.4 % low.
     - Serious
     - The script subtracts the bias block's current (code, IREF). Failure 40.
     - Trim bench at the pins in CI; ``make trim-population``.
   * - L1
     - The clamp's gate bars stand 0.20 um from the next row's tie in Metal1 and 0.23 um in Metal2, where wide
       lines need 0.22 and 0.24 um (M1.e, M2.e).
     - Minor
     - Bar and strip end 0.22 and 0.24 um short of the tie. Failure 42.
     - ``make rules`` in CI (``layout/rule_check.py``, tests/test_rule_check.py).
   * - L2
     - esd_trig's TopMetal2 strips stand 2.0 to 2.6 um apart over runs of more than 50 um, where wide lines need
       5 um (TM2.bR).
     - Minor
     - Strips 5 um apart. Failure 42.
     - ``make rules`` in CI.
   * - L3
     - The middle of the switch's RX and TX series rows is up to 34 um from a substrate tie, where every part of
       an NMOS needs one within 20 um (LU.b).
     - Serious
     - A tie between the two rows. Failure 42.
     - ``make rules`` in CI.
   * - L4
     - signoff's DRC, the kit's KLayout deck, passes all three: it shields a wide line with its own metal, and its
       LU.b flags only an active that the tie's reach misses altogether.
     - Serious
     - ``layout/rule_check.py`` stands in for those rules; the pending list holds the tool's row.
     - ``make rules`` in CI; tests/test_rule_check.py.
