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
          VB = VDDH*20k/66k (~1.0 V), 10 pF                              VDD    IREF  TRIM[3:0]
             |  10k                                                       |       |      |
  ANT -------+---[Mrxser 1.0 mm]---+ RXN --Cc--Lg--[M1]-+-[M2]--+ Ld||Ct||Rq -> LNA_OUT -> mixer input
  pad |      |  (0.5 pF gate-RXN)  |                 Ls |       (lna)    VBIAS, VCAS <- [bias, 4-bit DAC]
      |   [Mtxser 1.8 mm]    [Mrxsh 2.4 mm]            VSS
      |      |                     |
      |     TXN--[Mtxsh]--VB      VSS    gates <- Rg 5k <- [swdrv: 4 level shifters, turn-on through 200k
      |      |                                              (RX series 400k), VDD-present safe state]
   [Dtrig]  Ctx 32 pF -- TXIN pad                            <- [swctl, kit cells] <- RX_SEL
      |                          ESD pull-ups (hv PMOS 300u, source ESDBUS, gate ESD_N) on both RX gates
    ESDBUS --Cbus 10 pF      ESDBUS --[100k / 5 pF detector, 2 inverters on ESDBUS]--> ESD_N
      |  \--Rbus 200k-- VDDH
      \--[diode + 5k]--> VDET of the VDDH clamp detector --> [Mclamp 2 mm, VDDH to VSS]
```

## Results

RESULTS_TABLE

## Commands

    make sim     # the whole circuit at typical: every bench once at the tt corner, with its figures
    make test    # what CI runs (.ci/run): the project's own tests, then `signoff run` on each configuration

`make bench BENCH=tx CORNER=ss_hot` runs one bench at one corner while designing.

## What it needs

- `signoff`, the project's sign-off command (installed on the machine; `signoff help`). It runs the benches at the
  five corners of the specification, with mismatch samples where a row asks, and holds each figure to the locked
  limits. Its last line is the verdict: only `SIGNOFF PASS` means signed off; `SIGNOFF OPEN` means that everything
  that failed is on the pending list `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice, standard cells).
- Python 3 with pytest (CI installs it) for the project's own tests.

## Where things are

| folder | what |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block: `trsw`, `esd_trig`, `clamp`, `swdrv`, `swctl`, `lna`, `bias`, `coil`, `pad`, and the top `switchguard` |
| `benches/` | plain ngspice decks, one question each (rx, stab, tx, hbm, leak, ramp, power, main, drv), the HBM tester `hbm_source.sp`, and the trim command bench `trim.py` |
| `signoff/` | `switchguard.toml` (the configuration), `switchguard.limits.toml` (the locked specification, an equal copy), `pending` (what is not met or not built) |
| `tests/` | pytest tests of the project's own measurement code; `cases/` inputs it writes; `faults/` planted faults |
| `docs/` | `review.md` (the design review findings and the runs that cover them), `failures.md` (design failures met) |
