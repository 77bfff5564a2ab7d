# SwitchGuard

SwitchGuard is an ESD-protected 2.4 GHz receive front end in IHP SG13G2, from the antenna pad to the LNA output,
for an industrial wireless transceiver. Its headline figure is the noise figure at the antenna pin with the
protection in place.

The series-shunt T/R switch carries the positive-to-VSS discharge itself. A small trigger diode (the kit's
diodevdd_2kv) charges an ESD bus from ANT; the bus powers an RC-inverter detector which, during a zap, drives the RX
series and RX shunt transistors on through two PMOS pull-ups, so the current flows from ANT to VSS through the
switch channels. No full-size diode or SCR loads the antenna node. The bus also feeds, through a diode and 5k, the
detector of the VDDH rail clamp.

```
             VB = VDDH x 20k/56k (1.07 V at 3.0 V), 10 pF                       VDD    IREF  TRIM[3:0]
               |  10k                                                           |       |      |
  ANT --+------+---[RX series 1.4 mm]---+ RXN --Cc--Lg--[M1]-+-[M2]--+ Ld||Ct||Rq -> LNA_OUT -> mixer input
  pad   |      |  (0.5 pF gate to RXN)  |                  Ls |      (lna)   VBIAS, VCAS <- [bias, 4-bit DAC]
  3 nH -+   [TX series 0.8 mm]    [RX shunt 2.4 mm]            VSS
  20 pF |      |                        |
        |     TXN--[TX shunt 60u]--VB  VSS    gates <- Rg 5k <- [swdrv: 4 level shifters, turn-on through
        |      |                                       200k (RX series 400k), VDD-present safe state]
     [Dtrig]  Ctx 32 pF -- TXIN pad                    <- [swctl, kit cells] <- RX_SEL
        |                        ESD pull-ups (hv PMOS 300u, source ESDBUS, gate ESD_N) on both RX gates
      ESDBUS --Cbus 10 pF      ESDBUS --[100k / 5 pF detector, 2 inverters on ESDBUS]--> ESD_N
        |  \--Rbus 200k-- VDDH
        \--[diode + 5k]--> VDET of the VDDH clamp detector --> [clamp 2 mm, VDDH to VSS]
```

The switch, trigger and detector, clamp and drivers are drawn (`layout/`, Magic Tcl from the kit's device
generators) and signed off in configurations of their own; the LNA, bias, logic, coils and pads stay schematic.

| Block | Size | DRC, LVS, block rows (and `make rules`: 0 missed) | Picture |
|---|---|---|---|
| Switch (`trsw`) | 256 x 220 um | `signoff run signoff/trsw.toml`: SIGNOFF PASS | `doc/layout_trsw.png` |
| Trigger, bus and detector (`esd_trig`) | 160 x 109 um | `signoff run signoff/esd_trig.toml`: SIGNOFF PASS | `doc/layout_esd_trig.png` |
| VDDH clamp (`clamp`) | 149 x 100 um | `signoff run signoff/clamp.toml`: SIGNOFF PASS | `doc/layout_clamp.png` |
| Drivers (`swdrv`) | 100 x 55 um | `signoff run signoff/swdrv.toml`: SIGNOFF PASS | `doc/layout_swdrv.png` |

The pictures are written by `layout/render.py` (`make layout-png`).

`make rules` runs `layout/rule_check.py` on every drawn block, as `make test` does. It checks the kit's wide-line
spacing rules (M1.e to M5.f, TM2.bR) and its latch-up tie distance (LU.b), which signoff's DRC computes but passes
(see Known issues). On this revision it finds no break in any of the four blocks.

## Results

The table below gives every row of the specification and the project's own rows, typical and worst of the five
corners, from two runs of revision a03d1dd, whose benches and circuits are this revision's. The schematic columns
come from `signoff sim signoff/switchguard.toml rx stab loop tx hbm leak ramp power main trim drv model --schematic
--out build/schematic`, with every block as its schematic; the logic's rows were not part of that run. The
extracted columns come from `signoff run signoff/switchguard.toml` (SIGNOFF PASS), the run that CI makes, where
the switch, trigger and detector, clamp and drivers are their extracted layouts and the LNA, bias, coils, pads and
routed logic are netlists. Both runs read the trim at the whole front end's VDD pin. The table is written by
`tools/summary.py` from the two runs' `spec/values.csv`. The model's own figures, its records and the plots are in
the datasheet, `doc/datasheet.md`.

| Row | Limit | Unit | Schematic tt | Schematic worst | Schematic status | Extracted tt | Extracted worst | Extracted status |
|---|---|---|---|---|---|---|---|---|
| rx_gain | >= 10 | dB | 20.89 | 19.2 (ff_hot) | met | 20.93 | 19.27 (ff_hot) | met |
| rx_nf | <= 5.5 | dB | 2.541 | 3.469 (ss_hot) | met | 2.656 | 3.622 (ss_hot) | met |
| s11 | <= -10 (stretch) | dB | -17.82 | -14.34 (ff_hot) | met | -21.1 | -15.78 (ff_hot) | met |
| stability | >= 1 |  | 1.002 | 1.002 (ss_cold) | met | 1.002 | 1.002 (ss_cold) | met |
| bias_loop | >= 45 | deg | 63.36 | 61.85 (ss_cold) | met | 63.36 | 61.85 (ss_cold) | met |
| startup | >= 4.5 | mA | 6.372 | 6.35 (ff_cold) | met | 6.372 | 6.35 (ff_cold) | met |
| tx_il | <= 1.5 | dB | 0.9079 | 1.11 (ss_hot) | met | 0.9114 | 1.151 (ss_hot) | met |
| tx_isolation | >= 25 (stretch) | dB | 47.49 | 45.84 (ss_hot) | met | 45.64 | 44.04 (ss_hot) | met |
| clamp_tone | <= 0.25 | V | 5.466e-06 | 0.00387 (ff_hot) | met | 5.769e-06 | 0.003879 (ff_hot) | met |
| trigger_tone | >= 0 | V | 1.393 | 1.2 (ss_cold) | met | 1.395 | 1.204 (ss_cold) | met |
| hbm_ant | <= 6 | V | 4.458 | 5.032 (ss_hot) | met | 4.457 | 5.031 (ss_hot) | met |
| hbm_drain | <= 6 | V | 4.458 | 5.032 (ss_hot) | met | 4.457 | 5.031 (ss_hot) | met |
| hbm_gate | <= 3 | V | 1.15 | 1.15 (ss_cold) | met | 0.9695 | 0.9695 (tt) | met |
| leakage | <= 2 | uA | 0.09699 | 0.3462 (ff_cold temp=125 vddh=3.6) | met | 0.09708 | 0.3438 (ff_cold temp=125 vddh=3.6) | met |
| clamp_ramp | <= 0.25 | V | 0.03538 | 0.04167 (ff_hot) | met | 0.04406 | 0.05006 (ff_hot) | met |
| trim_error | <= 4 | % | 1.282 | 2.128 (ff_hot sample 10) | met | 1.208 | 1.947 (ff_hot sample 13) | met |
| trim_before | printed (stretch) | % | 8.534 | 9.343 (ss_hot sample 2) | printed | 12.92 | 13.18 (ss_hot sample 15) | printed |
| power_rx | <= 13 | mW | 7.822 | 7.822 (tt) | met | 7.822 | 7.822 (tt) | met |
| main_rx_tt | >= 10 | dB | 20.91 | 20.91 (tt) | met | 20.95 | 20.95 (tt) | met |
| main_rx | >= 10 | dB | 20.91 | 19.23 (ff_hot) | met | 20.95 | 19.3 (ff_hot) | met |
| main_tx_tt | <= 1.5 | dB | 0.9074 | 0.9074 (tt) | met | 0.9114 | 0.9114 (tt) | met |
| main_tx | <= 1.5 | dB | 0.9074 | 1.109 (ss_hot) | met | 0.9114 | 1.151 (ss_hot) | met |
| model_nf | <= 0.5 | dB | 0.0012 | 0.0018 (ff_cold) | met | 0.0043 | 0.0071 (ff_hot) | met |
| logic_bench | <= 0 |  |  |  | not run | 0 | 0 (tt) | met |
| logic_reset | <= 0 |  |  |  | not run | 0 | 0 (tt) | met |
| flow_setup | >= 0 | ns |  |  | not run | 5.654 | 5.654 (tt) | met |
| flow_hold | >= 0 | ns |  |  | not run | 0.2086 | 0.2086 (tt) | met |
| flow_route | <= 0 |  |  |  | not run | 0 | 0 (tt) | met |
| bbm_rx_to_tx | >= 0 | ns | 95.76 | 77.09 (ff_cold) | met | 74.35 | 59.46 (ff_cold) | met |
| bbm_tx_to_rx | >= 0 | ns | 68.31 | 33.57 (ff_hot) | met | 68.27 | 39.19 (ff_hot) | met |
| bbm_tx_pair_rx_to_tx | >= 0 | ns | 25.34 | 20.46 (ff_cold) | met | 22.92 | 18.48 (ff_cold) | met |
| bbm_tx_pair_tx_to_rx | >= 0 | ns | 72.68 | 50.6 (ff_cold) | met | 77.17 | 54.6 (ff_cold) | met |
| tx_settled_ant | <= 2 | mV/us | 0.08158 | 0.2039 (ss_cold) | met | 0.1796 | 0.6736 (ff_hot) | met |
| tx_settled_bus | <= 2 | mV/us | 0.08699 | 0.338 (ff_hot) | met | 0.1648 | 0.2818 (ff_cold) | met |
| tx_ant_trough_vswr2 | >= 0 | V |  | 0.1525 (ss_cold rant=100 vdd=1.08 vddh=3.0) | met |  | 0.1528 (ss_cold rant=100 vdd=1.08 vddh=3.0) | met |
| tx_ant_trough | >= 0 | V | 0.4787 | 0.3672 (ss_cold) | met | 0.4787 | 0.3685 (ss_cold) | met |
| trim_dnl | <= 0.5 | LSB | 0.0039 | 0.0047 (ff_cold) | met | 0.0039 | 0.0047 (ff_cold) | met |

The trim was also run outside CI over 200 mismatch samples at ss_cold and at ff_hot, the corners with the largest
error after trim in the trim rows' 20 samples a corner, each with the reference at 47.5 and at 52.5 uA, the two ends of its spread
(`make trim-population` on revision 2090d5a, drawn blocks extracted). Over the four populations the error after
trim has a mean of 0.62 to 0.93 %, an sd of 0.42 to 0.57 % and a worst of 2.14 % (ff_hot, 52.5 uA, sample 152),
against 4 %, and the error before trim reaches 18.4 %. The model's record, set beside those populations, is
`doc/trim_record.md`.

The extracted run took 671 s of wall time and 73.7 CPU-minutes of user time on an 8-core machine with nothing
beside it. The whole of CI on revision d14e0df, whose main bench still ran with a looser charge floor (failure 43),
took 649 s and 64.9 CPU-minutes (user and system time of `time bash .ci/run`). Each bench's CPU time a corner, and
the budget that a new bench must keep, are in `doc/ci_time.md`.

The planted faults are caught in CI: `clamp_rc_swapped` (the clamp detector's R and C in each other's place) fails
LVS in `signoff/clamp.toml`, `trsw_shunt_source_via` (a missing via row in the RX shunt's source strap) fails LVS in
`signoff/trsw.toml`, `bias_dac_msb_unit` (the trim DAC's top bit one unit short) fails `trim_dnl`, and
`swctl_txser_follows_rx_sel` (EN_TXSER on the wrong polarity) fails `logic_bench`.

## Commands

    make sim        # the layouts, then every bench but the flow once at tt, with one table of its figures
    make test       # what CI runs (.ci/run): Python packages, tests, layouts, make rules, then signoff run on each configuration
    make layout     # every drawn block's GDS from its Magic script (build/layout/)
    make rules      # wide-line spacing and latch-up ties on every drawn block (layout/rule_check.py)
    make crossings  # each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md)
    make logic      # the mode logic's self-checking bench and power-up test in Icarus
    make flow       # the mode logic through the kit's stock OpenROAD flow; rewrites ip/swctl.sp
    make trim-population  # 200 transistor samples of the trim at ss_cold and ff_hot, IREF at both ends (hours)
    make trim-record  # the trim model fitted to transistor samples, beside that population (doc/trim_record.md)
    make model-band   # the model's NF and gain over 2.40 to 2.48 GHz at every corner (doc/model_band.md)
    make plots      # the datasheet's PNGs in doc/

`make bench BENCH=tx CORNER=ss_hot` runs one bench at one corner while designing, and `make cpu-time BENCH=tx
CORNER=ss_hot` prints its CPU time.

## What it needs

- `signoff`, the project's sign-off command (installed on the machine; `signoff help`). It runs the benches at the
  five corners of the specification, with mismatch samples where a row asks, checks the drawn blocks' DRC and
  LVS, and holds each figure to the locked limits. Its last line is the verdict: only `SIGNOFF PASS` means signed
  off; `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice, standard cells, Magic and
  KLayout set-up), Magic 8.3, Netgen and KLayout.
- Python 3 with the packages in `requirements.txt` (pytest, NumPy, KLayout's module, Matplotlib), which `make test`
  installs.
- For the logic: Icarus Verilog, Yosys and OpenROAD-flow-scripts under `$FLOW_HOME` with the kit's platform.

## Where things are

| Folder | What |
|---|---|
| `ip/` | one SPICE subcircuit a block, hand-written: `trsw`, `esd_trig`, `clamp`, `swdrv`, `lna`, `bias`, `coil`, `pad`, and the top `switchguard`; `swctl` is written by `flow/to_spice.py` from the routed logic |
| `rtl/` | the mode logic in SystemVerilog, its self-checking testbench and its power-up test |
| `flow/` | the logic's run through the kit's stock OpenROAD flow (`flow/run.sh`), its report reader and the netlist writer |
| `model/` | the Python model: Friis cascade and gain (`cascade.py`, `rx.py`), parameter files per corner (`params/`, generated by `make model-band`), the trim law and mismatch (`trim.py`), the band and trim records |
| `tools/` | `trim.py`, the production trim (a code from two VDD pin readings and the IREF current); `plots.py`, the datasheet's PNGs; `summary.py`, the results tables |
| `plots/` | the decks behind the datasheet's curves and their configuration |
| `layout/` | one Magic Tcl script a drawn block, the project's own netlists of the two blocks with the kit's ESD diode, the GDS post-step, the rule check and the picture script |
| `benches/` | plain ngspice decks, one question each, the HBM tester, and the command benches `loop.py`, `trim.py`, `model.py` and `logic.py` |
| `signoff/` | `switchguard.toml` (whole front end), one configuration a drawn block, the five corners, the locked specification (an equal copy) and `pending` |
| `crossings/` | configurations for `make crossings` |
| `tests/` | tests of the project's own measurement code, the model and the trim script; `cases/` inputs they write, `fixtures/` lines taken from the kit; `faults/` planted faults |
| `doc/` | `datasheet.md`, `design.md` (the reasons behind the sizes), `design_review.rst` (review findings and their runs), `crossings.md`, `failures.md`, `ci_time.md` (each bench's CPU time and budget), the model's records `model_band.md` and `trim_record.md`, and the PNGs |

## Known issues

- signoff's DRC runs the kit's KLayout deck, whose wide-line spacing rules (M1.e to M5.f, TM2.bR) use a separation
  check that shields a wide line with its own metal, and whose LU.b flags an N+ active only where a tie's 20 um
  reach misses all of it. Breaks of those rules pass there. `layout/rule_check.py` (`make rules`, in CI) stands in,
  and `signoff/pending` holds the tool's row. No break of them is known on this revision.
