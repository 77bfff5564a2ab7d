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

All figures are from the schematic (no block is drawn yet): ngspice 45 on the hand-written netlists in `ip/`, with
the kit's models, from the CI run of `signoff run signoff/switchguard.toml` at commit "Pending: TX loss rows met
at every corner" (five corners: tt, ss_cold, ss_hot, ff_cold, ff_hot; the trim rows over 20 mismatch samples at
each). "Worst" is the worst of the five corners, with the corner named; "tt" is the typical corner.

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| RX gain, ANT to LNA out, 2.44 GHz (rx) | >= 10 dB | 20.2 dB | 18.7 dB | ff_hot | met |
| RX noise figure at ANT, 2.44 GHz, .noise (rx) | <= 5.5 dB | 3.38 dB | 4.43 dB | ss_hot | met |
| S11, worst over 2.40 to 2.48 GHz (rx, stretch) | <= -10 dB | -14.9 dB | -13.0 dB | ff_hot | met |
| Stability mu, least over 0.1 to 10 GHz (stab) | >= 1 | 1.018 | 1.014 | ss_cold | met |
| TX loss, 8 dBm, ANT level settled (tx) | <= 1.5 dB | 1.35 dB | 1.46 dB | ss_hot | met |
| TX-to-LNA isolation (tx, stretch) | >= 25 dB | 55.2 dB | 51.2 dB | ss_hot | met |
| Clamp gate during the TX tone (tx) | <= 0.25 V | 0.15 uV | 0.63 uV | ff_hot | met |
| Trigger diode's least reverse bias, TX tone (tx) | >= 0 V | 1.61 V | 1.29 V | ss_cold | met |
| ANT peak, 1 kV HBM ANT to VSS, unpowered (hbm) | <= 6 V | 4.67 V | 5.31 V | ss_hot | met |
| Switch drains peak, 1 kV HBM (hbm) | <= 6 V | 4.67 V | 5.31 V | ss_hot | met |
| LNA gate peak, 1 kV HBM (hbm) | <= 3 V | 0.89 V | 0.93 V | ss_cold | met |
| Clamp and trigger leakage, 125 C, 3.6 V (leak) | <= 2 uA | 0.095 uA | 0.33 uA | ff | met |
| Clamp gate during a 10 us VDDH ramp (ramp) | <= 0.25 V | 18 mV | 26 mV | ff_hot | met |
| Bias current error after trim, 20 samples (trim) | <= 4 % | | 3.39 % | ff_hot, sample 15 | met |
| Bias current error before trim (trim, printed) | none | 8.1 % (worst at tt) | 10.3 % | | printed |
| Power in RX, both rails (power) | <= 13 mW | 7.02 mW | | tt only | met |
| Whole circuit: RX gain after power-up and a TX-to-RX change (main) | >= 10 dB | 20.15 dB | 18.70 dB | ff_hot | met |
| Whole circuit: TX loss after an RX-to-TX change (main) | <= 1.5 dB | 1.36 dB | 1.48 dB | ss_hot | met |
| Model against transistors, NF | <= 0.5 dB | | | | not built (pending) |
| Logic bench, reset test, flow slack and routing | | | | | not built (pending) |

The project's own rows (cases of the second review of the plan, docs/review.md):

| Row | Limit | tt | Worst | Where | Status |
|---|---|---|---|---|---|
| Break-before-make RX to TX, read at 0.4 V (drv) | >= 0 ns | 71 ns | 57 ns | ff_cold | met |
| Break-before-make TX to RX, read at 0.4 V (drv) | >= 0 ns | 40 ns | 15.6 ns | ff_hot | met |
| ANT's trough under the 8 dBm tone, settled (tx) | >= 0 V | 0.33 V | 0.14 V | ss_cold | met |
| VDD current in RX after power-up, both supply orders (main) | >= 4.5 mA | 5.72 mA | 5.68 mA | ss_hot | met |

The planted fault (`tests/faults/clamp_rc_swapped.patch`, the clamp detector's R and C in each other's place) is
caught: the leakage row fails on the patched copy. What is not met or not built is in `signoff/pending`, which CI
prints.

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
