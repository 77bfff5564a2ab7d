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

| Block | Size | DRC, LVS, block rows | Picture |
|---|---|---|---|
| Switch (`trsw`) | 256 x 220 um | `signoff run signoff/trsw.toml`: SIGNOFF PASS | `doc/layout_trsw.png` |
| Trigger, bus and detector (`esd_trig`) | 160 x 109 um | `signoff run signoff/esd_trig.toml`: SIGNOFF PASS | `doc/layout_esd_trig.png` |
| VDDH clamp (`clamp`) | 149 x 100 um | `signoff run signoff/clamp.toml`: SIGNOFF PASS | `doc/layout_clamp.png` |
| Drivers (`swdrv`) | 100 x 55 um | `signoff run signoff/swdrv.toml`: SIGNOFF PASS | `doc/layout_swdrv.png` |

The pictures are written by `layout/render.py` (`make layout-png`).

## Results

RESULTS_TABLE

## Commands

    make sim        # every bench once at tt, ending with one table of its figures
    make test       # what CI runs (.ci/run): Python packages, tests, layouts, then signoff run on each configuration
    make layout     # every drawn block's GDS from its Magic script (build/layout/)
    make crossings  # each block's shortest bench at the crossings of the ranges, outside CI (doc/crossings.md)

`make bench BENCH=tx CORNER=ss_hot` runs one bench at one corner while designing.

## What it needs

- `signoff`, the project's sign-off command (installed on the machine; `signoff help`). It runs the benches at the
  five corners of the specification, with mismatch samples where a row asks, checks the drawn blocks' DRC and
  LVS, and holds each figure to the locked limits. Its last line is the verdict: only `SIGNOFF PASS` means signed
  off; `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`.
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (models compiled for ngspice, standard cells, Magic and
  KLayout set-up), Magic 8.3, Netgen and KLayout.
- Python 3 with the packages in `requirements.txt` (pytest, NumPy, KLayout's module), which `make test` installs.

## Where things are

| Folder | What |
|---|---|
| `ip/` | one hand-written SPICE subcircuit a block: `trsw`, `esd_trig`, `clamp`, `swdrv`, `swctl`, `lna`, `bias`, `coil`, `pad`, and the top `switchguard` |
| `layout/` | one Magic Tcl script a drawn block, the project's own netlists of the two blocks with the kit's ESD diode, the GDS post-step and the picture script |
| `benches/` | plain ngspice decks, one question each, the HBM tester, and the command benches `loop.py` and `trim.py` |
| `signoff/` | `switchguard.toml` (whole front end), one configuration a drawn block, the five corners, the locked specification (an equal copy) and `pending` |
| `crossings/` | configurations for `make crossings` |
| `tests/` | tests of the project's own measurement code; `cases/` inputs it writes; `faults/` planted faults |
| `doc/` | `design.md` (the reasons behind the sizes), `design_review.rst` (review findings and their runs), `crossings.md`, `failures.md` |
