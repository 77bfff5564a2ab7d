# Design failures

Each failure met while building SwitchGuard: what failed, the cause, the fix, and the run that showed it. All runs
are schematic simulations in ngspice 45 with the IHP SG13G2 models unless a line says otherwise.

## 1. TX loss of the first-cut switch: 1.83 dB at tt
- What: the switch as first sized (TX series 0.6 mm, TXIN DC block 4 pF) lost 1.83 dB from
  TXIN to ANT at 2.44 GHz, typical corner, against a limit of 1.5 dB.
- Cause: ANT and TXN carry about 2 pF of shunt capacitance (the off 2 mm RX series, the on TX series' own
  junctions, the pads), and the 4 pF block's -j16 ohm in series with it added 0.35 dB. The TX series' width is
  no lever: 400u, 600u and 800u gave the same loss within 0.01 dB, its junctions offsetting its on-resistance.
  With the TX series replaced by a 3.3 ohm resistor the loss fell to 0.87 dB, and with the RX series removed to
  1.01 dB: the junction capacitances, not the channel resistance, set the loss.
- Fix: a 16 pF DC block (two 73u x 73u cmim): 1.47 dB at tt (small-signal). The remaining margin is thin; the
  RX series width (set by the zap current, finding F2) is the next lever.
- Run: AC runs of trsw alone between two 50 ohm ports, TX mode, tt (scratch decks, not kept); the figure of record is the tx bench's.

## 2. Break-before-make with turn-on through Rg + 3 Rg
- What: switching RX to TX, the RX shunt turning on through 20k would reach 0.7 V at 13 ns while the RX series,
  turning off through 5k from 3.3 V, reaches 0.7 V only at 33 ns: both conduct for about 20 ns and discharge the
  antenna's bias (design review, case 1, a hand estimate).
- Cause: the turn-on/turn-off resistance ratio is too small for the gate-capacitance ratio and for the shape of
  the two exponentials (the turning-off gate must fall all the way to threshold, the turning-on one only rise to it).
- Fix: see failure 3 (Rup = 40 Rg in each driver's PMOS leg).
- Run: hand estimate; the drv bench then measured the fix.

## 3. Turn-on through 20 Rg was still too thin with real gate loads
- What: with Rup = 100k (20 Rg) the RX-to-TX break-before-make margin was 40 ns at tt with linear cmim loads, but
  16.1 ns at tt and 15.5 ns at ff_hot with real sg13_hv_nmos gates as loads, and -5.4 ns at ff_hot when the shunt
  is read at that corner's 0.41 V threshold.
- Cause: below threshold a MOS gate holds a fraction of its inversion charge, so a turning-on shunt crosses
  threshold about twice as early as a capacitor model predicts; ff_hot's low threshold makes it worse.
- Fix: Rup = 200k (40 Rg) in series with each output PMOS, and MOS gate loads in the bench: margins 50.5 to
  56.5 ns (RX to TX) and 57 to 85 ns (TX to RX) at tt, ss_cold and ff_hot; +10.1 ns at ff_hot read at 0.4 V.
  Cost: full turn-on in 1.3 to 1.7 us.
- Run: benches/drv.sp at tt, ss_cold and ff_hot (`signoff sim` with a block configuration listing swctl, swdrv
  and the two kit cells), and a variant of it read at 0.4 V at ff_hot.

## 4. VDDH clamp gate rose during a VDDH ramp: 0.32 V at tt (limit 0.25 V)
- Cause: while VDET is below threshold the detector's inverters are off, so the 2 mm clamp's drain overlap
  capacitance pulled its floating gate up with VDDH.
- Fix: 100k rppd from the clamp gate to VSS: 17 mV on a 10 us ramp.
- Run: a ramp deck of the clamp block at the five corners (scratch deck, not kept); now the ramp bench
  (`make bench BENCH=ramp`).

## 5. ANT spiked in the first nanosecond of a zap
- What: the pull-ups' gate capacitance coupled ESD_N up to 1.4 V 0.75 ns into the zap, before the detector's first
  inverter was up, so the RX shunt's gate was late: ANT 5.33 V at ss_hot.
- Fix: 2 pF cmim from ESD_N to VSS: ANT 5.04 V at ss_hot, then set by the steady zap.
- Run: the hbm bench at ss_hot, with the block-level stand-ins of the time.

## 6. The HBM bench over-read RXN and the LNA gate
- What: with a 0.2 ns maximum step the bench read 1.42 V at RXN and 1.19 V at the gate at tt, against 1.07 and
  0.84 V at 0.05 ns.
- Cause: the Lg/Cc input ringing was not resolved. Fix: maximum step 0.05 ns, reltol 1e-4 in that bench.

## 7. The first HBM tester network peaked low
- What: with 6 uH and 10 pF on the relay side it gave 0.599 A into a short (JS-001: at least 0.603 A).
- Cause: the current droops during the 4 ns rise. Fix: 2 pF on the relay side (a scan of L and the strays):
  0.644 A, 5.0 ns rise, 148 ns decay, 1.9 % ringing; 0.490 A and 6.1 ns into 500 ohm (tests/test_hbm.py).

## 8. Trim held drift at ss_cold: 9.5 % after trim
- Cause: the DAC sinks' drain voltage followed VDD (3.5 % between 1.2 and 1.08 V), and the PMOS output mirror sat
  at 0.2 V across it while its diode sat at 0.58 V, so the ratio was 9.8 instead of 10.25 and moved with
  temperature.
- Fix: a low-voltage cascode diode so the mirror's two drains sit alike, NMOS cascodes, mirror length 2u -> 4u:
  2.07 % after trim at ss_cold. Run: trim bench, 20 samples at ss_cold.

## 9. Trim held drift at ff_hot: 4.2 to 6.8 % after trim, all 20 samples
- Cause: the held code-8 current rose 5 % from 27 C / 1.2 V to 125 C / 1.32 V at ff. Two parts: the NMOS reference
  mirror's drains sat at 0.15 V, near triode at ff, with 13 to 24 mV between input and sinks (+4.0 %); and the
  replica drain's offset below VDD moved with temperature while Ls's series loss degenerated M1 but not the
  replica (+1.1 %).
- Fix: reference mirror L 4u -> 16u with an L = 2u cascode on every branch (all drains at ~0.2 V); the replica
  drain set by a resistor (VDD - Ig Rg, flat in temperature); 6.4 ohm in the replica's source (10 x Ls's loss at
  1/10 the current): worst 3.44 % at ff_hot, met at all five corners with 20 samples.
- Run: trim bench, 20 samples at each corner (`signoff sim` with a block configuration of bias and lna).

## 10. Trim step 2.39 % after that fix (budget 2.3 %)
- Cause: the fixed replica-current subtraction makes the LNA current move 1.05 x the DAC's own step.
- Fix: base 38.5 units and the PMOS output mirror at 9.75 x: 2.28 % a step, codes 0 and 15 at -17.2 % and +17.0 %
  of the 5.0 mA target. Run: DC runs of bias and lna at tt (scratch decks, not kept).

## 11. The off RX series rectified the TX tone: ANT's DC level fell below 0 V at ff_hot
- What: in TX the off RX series (drain ANT, source RXN at 0 V) has a gate that floats through Rg and followed half
  of ANT's swing: 0.31 V of Vgs at the crest. At ff_hot, with its low threshold, it drew 28 uA on average from
  ANT: the tx bench's first run measured ANT falling at 236 mV/us, and the settled level would be below 0 V, so
  the troughs forward-bias drain junctions (design review, case 2, had predicted tens of uA).
- Fix: a gate-source capacitor (0.7 pF on the 1.0 mm series) that divides the coupled swing: Vgs peak 0.14 V,
  1.5 uA, ANT's trough 0.40 V at ff_hot. It costs TX loss (the off series' capacitance grows), which the
  narrower series (failure 12) paid back.
- Run: tx bench at ff_hot, before and after, with 1 pF and 2 pF tried (2 pF: 0.09 V but 0.05 dB more loss).

## 12. TX loss rose again with that capacitor: 1.54 dB at tt
- Cause: the off RX series' capacitance on ANT, now larger by the gate-source capacitor's share.
- Fix: RX series 1.4 mm -> 1.0 mm (its capacitor scaled to 0.7 pF), RX shunt 2.0 -> 2.4 mm so that RXN stays low
  in a zap: TX loss 1.38 dB at tt and 1.42 dB at ff_hot; ANT peaks at 5.31 V under 1 kV HBM at ss_hot.
- Run: tx bench at tt and ff_hot and hbm at ss_hot for 1.4, 1.2 and 1.0 mm.

## 13. ANT's bias settled in 11 us, not 2 us
- What: the main bench found ANT at 0.80 V 12 us after power-up, against VB = 1.0 V.
- Cause: ANT's DC node carries ~126 pF (the board's 100 pF, the LNA's 10 pF Cc, the 16 pF TX block) and charges
  through the 20k feed plus the 70k Thevenin resistance of the 230k/100k divider: tau = 11 us.
- Fix: divider 46k/20k (50 uA from VDDH) and a 10k feed: tau = 3 us; the main bench waits 15 us (5 tau).
- Run: main bench at tt, before and after (ANT's level in each window).

## 14. Bench: ANT preset with .ic gave a wrong operating point
- What: the tx bench preset ANT with `.ic v(ANT)=...` to start at the settled level; the operating point of the
  whole front end came out with ANT and VB 0.15 to 0.2 V low whatever the value asked.
- Fix: a bench current source that injects the measured rectified current into ANT during the operating point and
  switches off at 0.5 ns: the DC levels of ANT and VB are then those that the same current holds when settled.
- Run: tx bench at tt.

## 15. The receiver was dead after power-up at ss_cold
- What: the main bench at ss_cold gave -20 dB of RX gain after power-up in both supply orders, with VDD drawing
  0.05 mA (the reference alone); after the first TX-to-RX change it recovered to 21.4 dB. The rx bench's
  operating point at ss_cold found the same dead state (-38.8 dB, NF 48.7 dB).
- Cause: the bias loop had a second, zero-current state. With no current in its PMOS mirror, the cascode gate VCN
  sits at 0 V, every NMOS cascode is off, IREF cannot flow into the mirror, and nothing starts it; a mode change
  only kicked it by coupling (design review, case 3, had asked for this run).
- Fix: a start-up in the bias block: while VCN is low a weak PMOS holds a node high that turns on an NMOS pulling
  the PMOS mirror's gate down; once VCN is up the node is held at VSS and the start-up is off.
- Run: main bench at ss_cold, before and after (21.4 dB after power-up in both orders, 5.69 mA from VDD).

## 16. Operating point diverged to NaN at ff_cold
- What: the tx bench at ff_cold: gmin stepping, then source stepping failed and every node went to NaN.
- Fix: .nodeset starting guesses for the latches, detectors, bias loop and RF bias, written as functions of vdd
  and vddh (benches/nodeset.sp), for the benches that start from an operating point.
- Run: tx bench at ff_cold (scratch copy of the run's deck with and without the guesses).

## 17. TX-to-RX break-before-make overlapped at ff_hot once the switch was resized
- What: with the resized switch (1.0 mm series plus its 0.7 pF gate-source capacitor, 2.4 mm shunt) as the drivers'
  load, the TX-to-RX margin was +16 ns read at 0.7 V but -11 ns read at 0.4 V at ff_hot (the lowest hv NMOS
  threshold of the five corners is 0.41 V there): the smaller series rose through threshold before the larger
  shunt had fallen below it.
- Fix: the RX series channel turns on through 400k (the others 200k): +19.6 ns at ff_hot, +48 ns at tt, +75 ns at
  ss_cold read at 0.4 V. Full turn-on of the RX series: 2.1 to 2.3 us. The drv bench now loads the drivers with the
  switch itself and prints both margins at 0.4 V, which two rows of the project's configuration hold above 0.
- Run: drv bench at tt, ff_hot and ss_cold.

## 18. TX loss at ss_hot: 1.65 dB (limit 1.5 dB)
- What: with the TX series at its first-cut 0.6 mm the tx bench gave 1.65 dB at ss_hot, and the main bench 1.67 dB,
  while the other four corners met.
- Cause: at ss_hot the TX series' on-resistance grows by about half and becomes the lever that it is not at tt.
- Fix: TX series 1.8 mm, TXIN DC block 32 pF, and the RX series' gate-source capacitor cut from 0.7 to 0.5 pF
  (2.0 uA of rectified current at ff_hot, ANT's trough still 0.39 V there): 1.46 dB at ss_hot. Cost: the off TX
  series' junctions on ANT add 0.3 dB of RX noise figure at tt (3.38 dB).
- Run: tx bench at ss_hot for 0.6, 1.0, 1.4, 1.6 and 2.0 mm with 16 to 32 pF; rx at tt and ss_hot; tx at ff_hot.

## 19. No operating point at ss, -40 C, VDDH 3.6 V, and unsettled ones elsewhere
- What: at that crossing rx found no operating point at all (NaN), and at ss_cold the tx bench's operating point
  came from ngspice's transient fallback, with ESDBUS at 2.78 V instead of VDDH.
- Cause: the bias block's cascode gate was made from its own PMOS mirror, a positive loop with a second, dead state.
  That loop defeated gmin stepping (the bias alone failed it at every temperature below 125 C), and the drivers'
  latches defeated source stepping. With both homotopies failing, the 10 us transient fallback left the slow nodes
  (ESDBUS behind 200k, ANT behind 24k) short of their levels, or failed outright. With the bias's cascode gate or its
  PMOS gate held by a source, gmin stepping converged.
- Fix: the cascode gates sit on IREF itself, with Rcas (2.3k) between IREF and the mirror gate, which removes the loop
  and the dead state. The start-up circuit and the operating-point guesses (.nodeset) are gone. Every corner and
  crossing now converges by gmin stepping with ESDBUS at VDDH.
- Run: rx at the five corners at VDDH 3.0 and 3.6 V without guesses; scratch decks of the bias alone at ss_cold;
  main at ss_cold (VDD current after power-up in both orders 5.67 mA).

## 20. The tx bench could not resolve a drift of 2 mV/us
- What: once the antenna coil was in, the residual drift of ANT jumped between -8 and +8 mV/us from one preset to the
  next, and the preset search diverged.
- Cause: the ten-period means of ANT carried glitches of up to 1 mV from the step control, about the whole change
  that a 2 mV/us drift makes over 57 ns.
- Fix: fixed steps of 1/64 of a period (a lax truncation tolerance holds the step at its maximum), so that every
  window sees the same grid; a 148 ns run read over 31 windows; and a preset that steps by C dV/dt with the 160 pF
  of ANT's DC node instead of a secant. A tight reltol (1e-5) also cleaned the means but took five times as long
  once the switch was extracted finger by finger (18 minutes a run).
- Run: tx at ss_hot and ss_cold with 50 and 100 ohm antennas (scratch decks of one run with each option).

## 21. TX loss 1.49 dB at ss_hot with the metal resistance estimates (margin target 1.4 dB)
- What: with 0.1 ohm on each side of the TX path the tx bench gave 1.49 dB at ss_hot.
- Cause: most of it is the TX series itself. A 1 ohm resistor in its place gives 0.52 dB, and the device with its body
  on its source 0.63 dB: the channel's coupling to the grounded substrate dissipates about 1 dB, and its width is no
  lever (1.2 to 2.4 mm within 0.06 dB). The pads cost 0.1 dB and the off RX series 0.3 dB.
- Fix: a 10 nH coil behind a 20 pF block from ANT to VSS, outside the core, which resonates the off switch capacitance
  on ANT in both modes; the TX series at 2.4 mm, where the loss stops falling with the coil in; the TX shunt at 60u.
  1.389 dB at ss_hot with the estimates; the coil also took RX noise figure at ss_hot from 4.47 to 4.26 dB.
- Run: small-signal TX loss of scratch copies of the tx deck at ss_hot over coils at ANT and TXIN and the switch's
  widths; then tx and rx at ss_hot.

## 22. ANT peaked at 5.77 V at ss_hot with the estimates and a nominal tester (margin target 5.6 V)
- What: hbm at ss_hot with 0.67 A into a short and 0.5 ohm of metal in the zap path.
- Cause: the RX series carries the zap saturated, and each ohm of metal adds 0.39 V at ANT.
- Fix: the zap path planned in the top metals (0.05 ohm pad to switch, 0.15 ohm from the RX series through the RX
  shunt to the VSS pad), and the RX series at 1.1 mm: 5.34 V at ss_hot, 5.64 V at the JS-001 upper bound (0.733 A).
- Run: hbm at ss_hot with vzap 1000 and 1100.

## 23. VB under 1.0 V at VDDH 3.0 V
- What: VB was VDDH x 20k / 66k, 0.91 V at 3.0 V, and a 2:1 antenna mismatch puts the 8 dBm tone's peak at 1.06 V.
- Fix: a 36k / 20k divider, 1.07 V at 3.0 V. ANT's settled trough into 100 ohm is 0.04 V at ff, 125 C, 1.08 V,
  3.0 V and 0.21 V at ss_cold.
- Run: tx with rant 100 at ss_cold and at ff_hot with VDD 1.08 V and VDDH 3.0 V.

## 24. The TX pair overlapped at each TX-to-RX change
- What: the TX shunt's gate passed 0.4 V 28 to 34 ns before the TX series' gate fell below it.
- Cause: the small shunt's gate charges through its 205k far faster than the 2.4 mm series' gate discharges through
  5k.
- Fix: a 3 pF gate-to-VB capacitor on the TX shunt: +28 ns at ff_cold, +76 ns at ss_hot, read at 0.4 V. Two rows now
  hold the TX pair's margins as well as the RX pair's.
- Run: the drivers' block bench (swdrv_bbm) on the drawn drivers, then drv at ff_cold and ss_hot.

## 25. One trim sample read 100 % error at a crossing
- What: at ff with worst-case passives, -40 C and 1.32 V, sample 20 held its code at 7.9 nA of LNA current.
- Cause: not the circuit. The hold run's operating point had IREF at -2.7e15 V: with an ideal current source into
  the reference pin, the resistor model's saturating current made a nonsense solution, and Newton found it after
  the step from 27 C to -40 C.
- Fix: every bench's reference now has 10 Mohm of output resistance, as a real reference has. The same sample
  then holds 4.95 mA, and the worst error after trim at that crossing is under 1.4 %.
- Run: trim at the crossings, 20 samples each (`make crossings`), and the hold deck of that sample by hand.

## 26. The VDDH clamp let go in the middle of a VDDH zap
- What: in a 1 kV zap into VDDH the clamp released 0.2 to 0.4 us into the zap, while 23 to 92 mA still flowed, and
  VDDH rose to 6.3 to 9.9 V (the block's own row: 6 V).
- Cause: while the clamp was on it held VDDH so low that the diode no longer fed VDET; VDET drained, the detector
  node caught up with it, and the last stage's 100u NMOS then cut the gate off within nanoseconds.
- Fix: no NMOS in the last stage and a 200k gate pull-down, so the gate falls over about 1 us and the clamp carries
  the tail. VDDH peaks at 3.3 to 3.8 V over the five corners on the extracted clamp; the 10 us ramp lifts the gate
  to 42 mV at ff_hot (was 26 mV). A stronger first inverter also passed the zap but fired the clamp on the ramp
  (0.59 V at ff_hot) and was dropped.
- Run: the clamp's block bench (clamp_zap) at the five corners, with scratch variants; ramp and leak at ff_hot.

## 27. The drawn switch lost far more than its schematic
- What: the first drawing of the switch (1.1 / 2.4 / 2.4 mm) lost 3.75 dB in RX and 2.58 dB in TX on its block
  bench at tt, against 2.25 and 1.23 dB on the schematic; in the whole front end TX loss rose to 2.45 dB at tt.
- Cause: mostly the model, not the drawing. As one device of 240 fingers the kit's model gives the gate 35 ohm and
  0.85 pF of overlap on each side; the drawn device, extracted finger by finger, has 0.3 ohm and 0.56 pF. A lone
  2.4 mm series device between 50 ohm ports at ss_hot loses 1.10 dB as one device and 2.48 dB as 240 fingers, and
  with its body on its source 0.21 dB: the channel's coupling to the grounded substrate grows with width, so the
  best TX series is 0.6 to 0.8 mm, not the 2.4 mm that the many-finger model had suggested. The drawn straps added
  0.3 dB in RX and 0.15 dB in TX.
- Fix: the schematic writes every switch device one finger a copy with the shared diffusion of a drawn row, so it
  simulates as the drawing does; the TX series is 0.8 mm, the RX series 1.4 mm (which also takes ANT's zap peak
  from 5.54 to 5.02 V at ss_hot), and the antenna coil 3 nH. TX loss of the extracted core: 0.90 dB at tt and
  1.15 dB at ss_hot.
- Run: the switch's block bench (trsw_loss) on the extracted and the schematic netlists; a lone device between
  50 ohm ports at ss_hot in scratch decks; small-signal TX loss over widths and coils; then tx, rx and hbm.

## 28. The operating point fell back to a transient at ss_cold once the core was extracted
- What: rx at ss_cold, with the extracted switch and drivers, failed gmin and source stepping again, and its
  operating point came from the transient fallback with ESDBUS at 2.75 V.
- Cause: Magic leaves each poly resistor's body as a net of its own, held to ground only by the extraction's 1e15 ohm
  (7 in the switch, 60 in the drivers' Rup stripes). Newton cannot place those nodes at ss_cold.
- Fix: 1e12 ohm from every node to ground (ngspice's rshunt) in the configuration's simulator options: 3.6 pA at
  3.6 V, far below every current that a row reads. rx then converges by gmin stepping at every corner.
- Run: rx and leak at ss_cold and ff_hot; scratch copies of the rx deck with and without the resistor bodies' nets.

## 29. Break-before-make on the TX pair failed once the TX series shrank
- What: with the 0.8 mm TX series, the RX-to-TX margin of the TX pair was -1.2 to -3.5 ns at every corner (extracted).
- Cause: the 3 pF on the TX shunt's gate slowed its turn-off through 5k as much as its turn-on, and the smaller TX
  series now turns on sooner.
- Fix: the capacitor moves to the driver side of the gate resistor, where the driver's NMOS discharges it at once:
  +20 to +32 ns RX to TX and +51 to +104 ns TX to RX on the schematic over the five corners.
- Run: drv at the five corners, schematic; then the whole front end with the redrawn switch.

## 30. Layout rule and extraction failures while drawing the core
Each was found by `signoff run signoff/BLOCK.toml --only drc,lvs,pex` on the block named, and each fix is in its
Magic script.
- Trigger, pSD.i and pSD.j: with `guard 1` and `botc 0` the hv MOS generator puts the ring's implant 0.04 um from
  the gate end where 0.4 um is needed. Fix: the generator's `set_y_to_guard` at 0.8 (0.7 in the clamp, where the same
  rule fired 23 times).
- Trigger, TGO.f: `set_y_to_guard 1.2` left a narrow ThickGateOx notch between the gate contact and the ring; 0.8
  closes it.
- Trigger, M2.c1, V2 to V4.c1, M3 and M4.c1: Magic paints only 0.005 um of metal around its via arrays. Fix: the
  metals around the diode ring's VSS stacks are painted 0.1 um larger.
- Trigger, Slt.c on TopMetal2: the straps over Cbus and Cdet were wider than 30 um. Fix: two strips joined at the
  ends.
- Trigger, pex: signoff asked for the project's own netlist of a cell with the ESD diode, holding at least half of
  Magic's capacitance. Fix: `layout/esd_trig_extracted.sp` from Magic's own extraction of the drawing (160 of 233 fF;
  the rest is the resistor bodies' capacitance, which the rppd model already carries).
- Clamp, LU.d: an opened guard ring left 18 um of the driver PMOS's ring without contacts. Fix: a whole ring, with
  the gate taken out through a via tap in Metal2.
- Drivers, some 25 kinds of DRC error and no lv PMOS in LVS: the lv PMOS were aligned by their bottom edge and landed
  on the VDD rail's N+ tap, which Magic read as a MOS varactor. Fix: placed by their top edge.
- Drivers, NW.e: tap strips ran to the ends of the n-well. Fix: stopped 0.4 um short of the block's edges.
- Switch, LVS: Magic writes rhigh without nSD, so the kit's LVS read the VB divider as rppd. Fix: `layout/extblock.py`
  copies pSD to nSD in the rhigh cells of the GDS.
- Switch, zap-path resistance: a single file of via2 on each 0.2 um column gave 12 mohm on ANT alone. Fix: where a
  column has no unlike Metal2 beside it within its finger's share, it widens to 0.61 um with two via2 across.
- Switch, M3.c1, M2.b and M2.e at the rows' right end, and M2.c1 at the ends of the tap strip's via row: the widened
  last column and a shortened via row. Fix: the last column stays narrow; a wider Metal2 under the row.
- Every block, a spec error: a row whose bench never uses {vdd} needs a written reason. Fix: a `reason` on each
  block row.

## 31. The mode logic through the stock flow
- The platform's power grid stopped the floorplan (PDN-0185): its TopMetal straps need a core over 53.6 um wide,
  and this core is 25 um. Fix: `flow/pdn.tcl` with the ring and Metal1 rails only.
- The core's lower edge moved from 17.64 to 18.90 um (IFP-0028). Fix: core edges on the 3.78 um row pitch.
- KLayout DRC of the bare block gave 13 errors, every one a metal or fill density rule. Fill is drawn over the
  whole chip, so `flow/run.sh` runs the deck with `densityRules=false`; every other rule gives 0 errors.
- The resizer picked `sg13g2_inv_2` for the inverter that drives two output buffers, so the routed netlist has a
  cell that the analog benches did not yet know. Fix: `sg13g2_inv_2` in the cell list of `signoff/switchguard.toml`.
  The drv bench at tt (`signoff sim signoff/switchguard.toml drv --corner tt`, schematic) gave break-before-make
  margins of 74.34, 68.19, 22.90 and 77.18 ns with the routed netlist, against 74.29, 68.23, 22.84 and 77.25 ns
  with the hand-placed one.

## 32. The trim failed in the tail of its population
- What: 200 samples of the trim bench at ff (`signoff sim signoff/switchguard.toml trim --corner ff_hot,ff_cold
  --samples 200`) gave 4.31 % after trim on sample 149 at ff_cold, at code 15, the end of the reach, and 3.84 % at
  ff_hot with the two-reading script of failure 33, against 4 %; CI's 20 samples a corner had shown 3.72 % at worst. The mid-code current spread by 5.4 % (one sigma), and code 15 reached
  only +16.1 % of it. The held code drifted +2.2 % from 27 C, 1.2 V to ff_hot.
- Cause of the spread: the kit draws each instance's L once, 2 nm at any width, which is 1.5 % of 0.13 um. Runs
  with the mismatch on in one group of devices at a time (ff, 100 samples, reference at 50 uA) gave M1 2.6 %, the
  replica's M1 3.1 %, the PMOS mirror 0.5 % and every other group under 0.15 %.
- Cause of the drift: the off bits' drain switches leaked 0.41 uA into PG at 125 C (0.8 %), the reference mirror
  ran in triode (0.4 %), the PMOS mirror's drains moved apart (0.5 %), and the sink lost its cascode's headroom
  (0.2 %).
- Fix: M1 in two instances of 30 fingers and the replica 1:5 in six instances of two fingers (device spread 2.6 %);
  a stacked-diode reference mirror; bits switched at their units' gates; no cascode on the sink; step 1.93 % with
  reach -15.4 % to +13.6 %, the mid code 3 % above 5 mA so that both ends have equal room. The drift at ff_hot is
  now +0.89 % (mean) and the production trim aims 0.4 % low.
- Attempts on the way, each run with the trim or rx bench at ff or tt:
  - M1 as thirty two-finger instances cut the spread further but cost 1.3 dB of gain (20.88 to 19.58 dB at tt)
    and 3 dB of S11, because the kit adds its outer fringe capacitance once an instance (gate capacitance 0.67 to
    0.79 pF in a lone-device AC run). Two instances cost 0.04 dB.
  - Wider mirror units with the old resistor-biased cascode put the input cascode in triode (drains at 0.15 V), and
    the DAC's output still drifted +1.1 % at ff_hot. A current-steering DAC removed the leak but kept a switch in
    the current path.
  - A 1:10 replica with M1 in two gave 3.13 % of device spread against 2.64 % at 1:5; single-finger replica
    instances gave 2.67 %; longer cascodes (L 4u, 8u) moved the ff_hot drift by under 0.1 %; the replica's drain at
    VDD - 0.19 V saved 0.1 % but left the PMOS output at the edge of saturation at 125 C.
  - The first centring (base 47.5 units, mirror x16.5) left the population's +3.5 sigma end at 5.006 mA on code 0,
    outside the reach. Base 45.5 units and x17.125 centre it.
- Cost: RX power 7.82 mW at tt (was 7.0), and the IREF pin sits at 0.53 to 0.84 V, the compliance the reference
  must give.

## 33. The production trim picked a code that was not the nearest
- What: on the bias of failure 32's start, 12 of 200 ff parts got a code one off the nearest. ff_hot sample 37
  took code 11 (3.94 %) where code 10 gave 1.72 %, and sample 23 with its reference at 52.0 uA took code 12
  (4.66 %) where code 11 gave 2.46 %.
- Cause: the script took one step as the law's 2.260 % of the mid-code current, and a part's step at ff is
  2.305 +- 0.035 %.
- Fix: a second reading at the code that the first gives, and the code nearest the target on the line through the
  two readings. The review's parts are kept as test cases (`tests/cases/trim_review_parts.csv`), each now given its
  nearest code.
- Run: the trim bench at ff_hot and ff_cold, 200 samples, with the old and the new script on the old bias.

## 34. The model's trim record claimed every part
- What: `make trim-record` gave 100.00 % yield at 4 % over 10000 draws a corner, with a worst of 3.44 % at ff_hot,
  where 16 of 245 transistor samples were above it.
- Cause: one drift a corner with no spread, the production law taken as the DAC's true behaviour, and a ratio
  spread from Pelgrom's law of about 3 % where the transistors gave 4.6 %.
- Fix: the record fits the ratio spread, the DAC's span error and each part's drift (on a line in its ratio) to
  a draw of transistor samples of its own (`--seed 2`, 50 a corner), trims each model part with the two readings
  of production, and sets the result beside the 200-sample population. The model's device sigmas count a device's
  instances, since the kit draws L once an instance.
- Run: `make trim-population` and `make trim-record` (doc/trim_record.md).

## 35. A fresh clone's first command gave no figure
- What: `make sim` on a fresh clone printed "there is no file build/layout/trsw.gds" for every bench with a drawn
  block, and no figure for them.
- Cause: the drawn blocks' GDS is built, never committed, and `make sim` did not build it.
- Fix: `make sim` and `make bench` build the layouts first.
- Run: `make sim` in a fresh clone.

## 36. CI outgrew a 2-core machine
- What: `.ci/run` on a clean clone took 3587 s and 253 CPU-minutes, beyond what a 2-core machine finishes within
  CI's two hours.
- Cause: three benches took far more time points than their reads need. tx ran up to three 148 ns transients at
  1/64-period steps (8 to 10 CPU-minutes a run), main let the step control refine its three 24 ns tone windows to
  about 2700 points each, twice a corner, and drv held a 2 ns step cap over 30 us (15 000 points, of which about
  400 were set by the circuit).
- Fix: tx settles for 20 periods and reads the next 20 at 1/32-period trapezoidal steps, one run a preset. main
  paces an even trapezoidal step inside its windows only and reads from 4 ns. drv caps the step at 20 ns. Each
  bench's figures against the old deck's and its CPU time are in `doc/ci_time.md`.
- Run: tx, main and drv old against new at the five corners; CI on a clean clone.

## 37. Two benches read their tone windows a step too long
- What: one-period means of ANT in the tx bench differed by up to 1.3 mV from the mean of the period's samples, and
  main's 20-period reads ran 20.008 periods, which leaked LNA_OUT's DC level into the gain by +0.07 to +0.08 dB.
- Cause: `meas` ends a window on the first step after its `to=`, and a bound printed with `$&` keeps six digits,
  3 ps short of a bound at 30 us. `meas avg` also drops the part steps at either end.
- Fix: tx takes its windows by sample index over a uniform grid, and prints nothing if a step was cut inside the
  read. main writes its bounds out in full and takes DC levels as integrals over the read.
- Run: tx and main at the five corners against references at 128 and about 150 steps a period; the tone-read
  tests (`tests/cases/tone_measure.sp`, `tests/cases/tx_read.sp`).

## 38. Gear read main's gain up to 0.25 dB low
- What: main's RX gain after each change read 0.02 to 0.25 dB under a trapezoidal reference at about 150 steps a
  period, most at ss_cold and ss_hot; with the long read of failure 37 the two errors partly cancelled at tt.
- Cause: Gear's damping at the 20 to 30 steps a period that its own step control chose in the tone windows.
- Fix: trapezoidal integration in main and tx, with an even step in each read (46 a period in RX, within 0.03 dB
  of the reference at every corner).
- Run: main at the five corners against the reference (doc/ci_time.md, section 4).

## 39. The drv bench read the VDDH current's spike at power-up 1.7 % low
- What: at ss_cold the peak VDDH current at power-up read 235.0 uA, where a run at trtol 0.1 reads 239.1 uA.
- Cause: the peak is a spike about 0.1 ns wide at the VDD-present detector's flip, coarsely sampled at the default
  truncation tolerance.
- Fix: trtol 1 beside the 20 ns step cap of failure 36: 238.3 uA.
- Run: drv at tt and ss_cold with trtol 0.1 and with a 2 ns cap.

## 40. Production trim read a current that no pin offers
- What: the datasheet and `tools/trim.py` took the LNA's own supply current, but the LNA, the bias block, the
  drivers' VDD side and the logic share the VDD pin. Fed the VDD pin current of the whole front end, the script set
  code 0 or 1 on every part, and the error after trim was 4.1 to 20.6 % over the trim bench's 20 samples at tt
  and at ss_cold (12.5 % on the nominal part at tt).
- Cause: the pin carries the bias block's 1.13 mA (both sides of the PMOS mirror and the loop's gate branch) beside
  the LNA's 5.17 mA at the mid code, and the script aimed that sum at 4.98 mA. The trim bench fed the script the
  LNA's own supply, on a source of its own, so no run showed it.
- Fix: the trim bench reads the VDD pin of the whole front end as a tester does, and the script takes the IREF
  pin's current beside the two VDD readings and subtracts the bias block's current by the law. A first cut took
  the LNA's share of the pin as a fixed fraction at each code. The replica's mismatch to the LNA moves that share by
  0.60 % of the LNA's current (one sigma), and the error after trim reached 3.31 % (ss_cold, sample 12). The bias
  block's own current moves with the reference and PMOS mirrors alone, by 0.11 % of the LNA's.
- Run: trim with 20 samples at tt and ss_cold before, and at the five corners for the first cut and for the fix;
  `make trim-population` (ss_cold and ff_hot, IREF at 47.5 and 52.5 uA); CI.

## 41. The planted DAC fault went uncaught once the trim read the pin
- What: in CI, `bias_dac_msb_unit` (the DAC's top bit one unit short) was not caught: the trim bench exited 1 at
  every corner, so trim_dnl had no value to fail.
- Cause: with the step from code 7 to code 8 gone, the pin reading at code 7 lies above the mid code's, and
  `tools/trim.py` refuses such a part (exit 2), which the bench took for a failed simulation.
- Fix: a refused part prints its DAC's figures and no error after trim, so trim_error finds no value and fails,
  and trim_dnl is judged.
- Run: `signoff run signoff/switchguard.toml --only faults` (2 of 2 caught); CI.

## 42. Four layout rule breaks that signoff's DRC passed
- What: a check of a clean checkout found the clamp's gate bars 0.20 um from the next row's tie in Metal1 and
  0.23 um in Metal2 (M1.e wants 0.22 um, M2.e 0.24 um, beside a wide line), esd_trig's TopMetal2 strips 2.0 to
  2.6 um apart over runs of 53 to 122 um (TM2.bR wants 5 um beside a line over 5 um wide), and the middle of the
  switch's RX and TX series rows up to 34 um from the nearest substrate tie (LU.b allows 20 um).
- Cause: signoff's DRC is the kit's KLayout deck, which computes these rules but passes them. Its separation
  check shields a wide line with its own metal, and its LU.b flags an active only where the tie's reach misses
  all of it.
- Fix: the clamp's gate bar and its Metal2 strip end 0.22 and 0.24 um short of the tie, esd_trig's TopMetal2
  strips stand 5 um apart, and a tie runs between the switch's RX and TX series rows, which puts every part of
  them within 12 um of a tie. `layout/rule_check.py` measures the wide-line spacing rules (M1.e to M5.f, TM2.bR)
  with shielding off and LU.b on every part of an active, and `make rules` runs it on every drawn block in CI.
- Run: `make rules` (4 blocks, 0 missed); `signoff run` on each drawn block's configuration; CI.

## 43. The main bench stopped in power-up at ss_hot
- What: with the redrawn blocks' wiring capacitances, the main bench at ss_hot stopped 2.28 us into the power-up
  with VDDH first (ngspice: timestep too small, at the trigger diode), so startup, main_rx and main_tx had no value
  there. Every node that was printed lay below 0.7 V and moved smoothly.
- Cause: the bench ran with a charge floor (chgtol) of 0.1 pC, ten times the default, to take steps out of the
  power-up. Every charge there lies under that floor, so the truncation error no longer held the step, which had
  grown to 0.18 us when a step and every shorter retry of it failed to converge. The same deck with the default
  floor, or with any of several small changes of tolerance, ran through.
- Fix: the default charge floor. The figures moved by at most 0.0012 dB at tt and ss_hot, and the bench's CPU time
  rose by about a fifth (`make cpu-time`: 175 s at ff_cold, 155 s at ss_hot, against a budget of 240 s).
- Run: the failing deck alone with each tolerance; its power-up at the five corners with 30 values of the bus's
  wiring capacitance (0 of 150 stopped, with either floor); `make cpu-time BENCH=main` at ff_cold and ss_hot; CI.
