# SwitchGuard sign-off time

## 1. Where the time goes

CI (`.ci/run`) runs the tests, builds the four drawn blocks' GDS, checks their wide-line spacing and latch-up ties
(`make rules`, under 1 s of CPU for the four) and runs `signoff run` on each configuration in `signoff/`. Nearly all of its CPU time is ngspice in the whole front end's configuration, where the switch,
trigger, clamp and drivers are their extracted layouts (466 finger instances in the switch alone). A time point of
that netlist costs about 40 ms at tt, so a bench's cost is the number of time points that it takes, and the
benches are held to a CPU budget a corner (section 5).

Three benches took 80 % of CI before this revision. The tx bench ran up to three 148 ns transients at 1/64-period
steps, the main bench read its tone windows on a grid that the step control refined further, and the drv bench
held a 2 ns step cap over 30 us. Section 3 gives their time before and after. Section 4 compares every figure
that a row reads, old deck against new: each stayed within 0.02 dB, 2 mV, 0.02 mA or 1 % but main's RX gain and
the two drift figures of tx, whose new readings are the truer ones for the reasons given there.

## 2. How CPU time is measured

The CPU time of one bench at one corner is measured by

    make cpu-time BENCH=tx CORNER=ss_hot

which prints the user and system time of `signoff sim signoff/switchguard.toml BENCH --corner CORNER`, with the
drawn blocks extracted as in CI. That time
includes every run that `signoff sim` makes at that corner and, for a bench that uses the drawn blocks, about 14 s
of their extraction ahead of the runs.
`signoff sim` runs each row's `at` conditions at every corner named on its command line, so the tx figures below
hold two runs at every corner (50 and 100 ohm antennas), where CI runs the 100 ohm antenna at ss_cold and ff_hot
only. The trim figures hold the 20 mismatch samples of a corner and the nominal run.

The figures before come from the decks of revision 0be61f3 and those after from this revision's, each command
run on the same 8-core machine with up to eight other simulations beside it, so a figure may lie up to about 10 %
above that of a quiet machine.

## 3. CPU time a corner, before and after

The table gives the CPU seconds of `make cpu-time` for each bench and corner; one value stands where the bench did
not change.

| Bench | Runs in CI | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| tx | 7 (the 100 ohm antenna at ss_cold and ff_hot) | 1177 to 71 | 966 to 71 | 1160 to 70 | 1161 to 84 | 1529 to 115 |
| main | 5 | 525 to 212 | 525 to 221 | 534 to 217 | 560 to 231 | 689 to 200 |
| drv | 5 | 261 to 75 | 237 to 72 | 253 to 58 | 234 to 66 | 218 to 49 |
| hbm | 5 | 89 | 94 | 92 | 90 | 92 |
| trim | 105 (20 samples and the nominal run a corner), and 5 of the DAC fault | 214 | 180 | 174 | 193 | 145 |
| model | 5 | 65 | 42 | 55 | 53 | 41 |
| ramp | 5 | 60 | 56 | 54 | 61 | 56 |
| rx | 5 | 39 | 33 | 39 | 38 | 36 |
| stab | 5 | 45 | 34 | 36 | 46 | 34 |
| lna_rx | none (no row reads it) | 24 | 23 | 27 | 20 | 27 |
| leak | 5 | 23 | 23 | 23 | 22 | 22 |
| loop | 5 | 4 | 5 | 4 | 4 | 5 |
| power | 1 (tt) | 48 | | | | |
| flow | 1 (tt) | 70 | | | | |
| logic | 1 (tt) | 1 | | | | |

The tx figures hold two transient runs at each corner (three at ff_hot, where the 100 ohm antenna takes a
preset), about 28 s each once the extraction is taken off; before, each ran 8 to 10 minutes. main holds both
supply orders in one run. Where a command bench lists no drawn block (loop, logic), its figure has no extraction
in it. The trim figures are those of the bench before it read the VDD pin (section 6).

## 4. Figures, old deck against new

The table below gives, for every row that the three changed benches feed, the row's figure (the worst over the
runs of that place) from the old decks and from the new ones at the five corners, with the drawn blocks
extracted. It is written by `tools/summary.py --compare` from the `spec/values.csv` of the runs of section 3.

| Row | Unit | Where | Old | New | Change |
|---|---|---|---|---|---|
| startup | mA | tt | 6.372 | 6.372 | +0.00019 |
| startup | mA | ss_cold | 6.359 | 6.359 | +3e-05 |
| startup | mA | ss_hot | 6.399 | 6.399 | +1e-05 |
| startup | mA | ff_cold | 6.349 | 6.35 | +0.0007 |
| startup | mA | ff_hot | 6.407 | 6.404 | -0.00292 |
| tx_il | dB | tt | 0.9135 | 0.911 | -0.00256 |
| tx_il | dB | ss_cold | 0.9053 | 0.9028 | -0.00256 |
| tx_il | dB | ss_hot | 1.153 | 1.15 | -0.00265 |
| tx_il | dB | ff_cold | 0.8046 | 0.8021 | -0.00254 |
| tx_il | dB | ff_hot | 0.9683 | 0.9657 | -0.00258 |
| tx_isolation | dB | tt | 45.65 | 45.65 | -0.0026 |
| tx_isolation | dB | ss_cold | 45.87 | 45.86 | -0.0026 |
| tx_isolation | dB | ss_hot | 44.05 | 44.05 | -0.0029 |
| tx_isolation | dB | ff_cold | 46.8 | 46.79 | -0.0025 |
| tx_isolation | dB | ff_hot | 45.29 | 45.28 | -0.0027 |
| clamp_tone | V | tt | 5.769e-06 | 5.767e-06 | -2.18e-09 |
| clamp_tone | V | ss_cold | 6.372e-07 | 6.372e-07 | -4.3e-11 |
| clamp_tone | V | ss_hot | 0.0006949 | 0.0006949 | +1e-09 |
| clamp_tone | V | ff_cold | 2.084e-05 | 2.084e-05 | +0 |
| clamp_tone | V | ff_hot | 0.003879 | 0.003879 | +0 |
| trigger_tone | V | tt | 1.396 | 1.395 | -0.00057 |
| trigger_tone | V | ss_cold | 1.205 | 1.204 | -0.00098 |
| trigger_tone | V | ss_hot | 1.222 | 1.221 | -0.00065 |
| trigger_tone | V | ff_cold | 1.577 | 1.576 | -0.00022 |
| trigger_tone | V | ff_hot | 1.582 | 1.582 | -0.00029 |
| main_rx | dB | tt | 20.88 | 20.95 | +0.0637 |
| main_rx | dB | ss_cold | 21.93 | 22.1 | +0.174 |
| main_rx | dB | ss_hot | 20.85 | 21.02 | +0.163 |
| main_rx | dB | ff_cold | 19.92 | 19.89 | -0.0309 |
| main_rx | dB | ff_hot | 19.32 | 19.3 | -0.027 |
| main_tx | dB | tt | 0.9152 | 0.9109 | -0.00428 |
| main_tx | dB | ss_cold | 0.9083 | 0.9027 | -0.00562 |
| main_tx | dB | ss_hot | 1.155 | 1.15 | -0.00483 |
| main_tx | dB | ff_cold | 0.803 | 0.802 | -0.000999 |
| main_tx | dB | ff_hot | 0.9661 | 0.9656 | -0.000469 |
| bbm_rx_to_tx | ns | tt | 74.34 | 74.36 | +0.02 |
| bbm_rx_to_tx | ns | ss_cold | 89.55 | 89.53 | -0.02 |
| bbm_rx_to_tx | ns | ss_hot | 97.41 | 97.5 | +0.09 |
| bbm_rx_to_tx | ns | ff_cold | 59.45 | 59.47 | +0.02 |
| bbm_rx_to_tx | ns | ff_hot | 86.24 | 86.18 | -0.06 |
| bbm_tx_to_rx | ns | tt | 68.19 | 68.24 | +0.05 |
| bbm_tx_to_rx | ns | ss_cold | 96.63 | 96.72 | +0.09 |
| bbm_tx_to_rx | ns | ss_hot | 91.89 | 91.96 | +0.07 |
| bbm_tx_to_rx | ns | ff_cold | 47.86 | 47.91 | +0.05 |
| bbm_tx_to_rx | ns | ff_hot | 39.14 | 39.17 | +0.03 |
| bbm_tx_pair_rx_to_tx | ns | tt | 22.9 | 22.91 | +0.01 |
| bbm_tx_pair_rx_to_tx | ns | ss_cold | 26.47 | 26.48 | +0.01 |
| bbm_tx_pair_rx_to_tx | ns | ss_hot | 29.25 | 29.27 | +0.02 |
| bbm_tx_pair_rx_to_tx | ns | ff_cold | 18.47 | 18.48 | +0.01 |
| bbm_tx_pair_rx_to_tx | ns | ff_hot | 20.44 | 20.45 | +0.01 |
| bbm_tx_pair_tx_to_rx | ns | tt | 77.18 | 77.17 | -0.01 |
| bbm_tx_pair_tx_to_rx | ns | ss_cold | 104.2 | 104.1 | -0.01 |
| bbm_tx_pair_tx_to_rx | ns | ss_hot | 108.6 | 108.6 | -0.01 |
| bbm_tx_pair_tx_to_rx | ns | ff_cold | 54.65 | 54.61 | -0.04 |
| bbm_tx_pair_tx_to_rx | ns | ff_hot | 56.98 | 56.96 | -0.02 |
| tx_settled_ant | mV/us | tt | 0.1419 | 0.1795 | +0.0376 |
| tx_settled_ant | mV/us | ss_cold | 0.219 | 0.2748 | +0.0558 |
| tx_settled_ant | mV/us | ss_hot | 0.3777 | 0.3606 | -0.0171 |
| tx_settled_ant | mV/us | ff_cold | 0.04595 | 0.1019 | +0.0559 |
| tx_settled_ant | mV/us | ff_hot | 0.6297 | 0.6731 | +0.0434 |
| tx_settled_bus | mV/us | tt | 0.01987 | 0.1646 | +0.145 |
| tx_settled_bus | mV/us | ss_cold | 0.01033 | 0.2501 | +0.24 |
| tx_settled_bus | mV/us | ss_hot | 0.0181 | 0.03392 | +0.0158 |
| tx_settled_bus | mV/us | ff_cold | 0.02115 | 0.2817 | +0.261 |
| tx_settled_bus | mV/us | ff_hot | 0.02617 | 0.02935 | +0.00318 |
| tx_ant_trough_vswr2 | V | tt rant=100 vdd=1.08 vddh=3.0 | 0.1596 | 0.1591 | -0.000407 |
| tx_ant_trough_vswr2 | V | ss_cold rant=100 vdd=1.08 vddh=3.0 | 0.1531 | 0.1527 | -0.000416 |
| tx_ant_trough_vswr2 | V | ss_hot rant=100 vdd=1.08 vddh=3.0 | 0.1769 | 0.1761 | -0.000716 |
| tx_ant_trough_vswr2 | V | ff_cold rant=100 vdd=1.08 vddh=3.0 | 0.1523 | 0.1513 | -0.000938 |
| tx_ant_trough_vswr2 | V | ff_hot rant=100 vdd=1.08 vddh=3.0 | 0.1673 | 0.1665 | -0.000781 |
| tx_ant_trough | V | tt | 0.4791 | 0.4786 | -0.000473 |
| tx_ant_trough | V | ss_cold | 0.3687 | 0.3684 | -0.000236 |
| tx_ant_trough | V | ss_hot | 0.3887 | 0.3884 | -0.000252 |
| tx_ant_trough | V | ff_cold | 0.5802 | 0.5794 | -0.000754 |
| tx_ant_trough | V | ff_hot | 0.5929 | 0.5921 | -0.000804 |

The rows main_rx_tt and main_tx_tt read the same figures as main_rx and main_tx at tt. `signoff sim` also ran
tx_ant_trough_vswr2 at tt, ss_hot and ff_cold, which CI does not.

The moves, bench by bench, with the figures that the benches print beside the rows':

- tx: the loss moved by -0.0025 to -0.0035 dB at every corner and antenna. Trapezoidal steps of 1/32 period
  read within 0.003 dB of 1/128-period steps, where the old Gear steps of 1/64 period read 0.0012 dB high. The
  trough, the trigger margin and the RX series' peak Vgs now come from the mean period's first ten harmonics, where
  the old deck took the least sample: they moved by -1.1 to +0.1 mV, toward the true extreme that the samples
  missed. ANT's drift is now read from the net DC current into ANT's node, through the board's and the TX block's
  ports, since ANT's own mean still carries the charge that the junctions take up as the tone starts (under 0.3 mV,
  decaying in 3 to 4 ns); it moved by at most 0.21 mV/us. ESDBUS's drift rose from at most 0.055 to at most
  0.51 mV/us (ss_cold and ff_cold at 100 ohm): the read now starts 8.2 ns into the tone, where the bus still relaxes
  from a 0.2 mV kick at the tone's start, and the figure is the drift where the figures are read. A preset off by
  0.25 uA at ff_hot with 100 ohm reads -3.24 mV/us, so the row still fails on a drifting ANT.
- drv: every printed time and margin is within 0.35 % of the old deck's, and every voltage within 1.25 mV. The
  peak VDDH current at power-up moved by +1.39 % at ss_cold (235.0 to 238.3 uA): it is a spike about 0.1 ns wide
  at the detector's flip, and a run at trtol 0.1 reads 239.1 uA, so the old figure was the one 1.7 % low.
- main: RX gain moved by -0.03 to +0.17 dB, beyond 0.02 dB, and the new figure is the truer one. Against a
  trapezoidal reference at about 150 steps a period, the old deck read it 0.19 dB low at ss_cold, 0.18 dB low at
  ss_hot, 0.05 dB low at tt and 0.06 dB high at ff_cold and ff_hot (Gear's damping at the steps it chose, and a
  read 3 ps too long, failures 37 and 38); the new deck is within 0.03 dB of the reference at every corner. Every
  other figure stayed within tolerance: TX loss within 0.006 dB, ANT's DC levels, troughs and dips within 1.4 mV,
  the LNA gate's peak within 1.7 mV and idd_rx_ma within 0.003 mA. At ss_cold a reference at reltol 1e-5 puts the
  TX loss, ANT's trough and the LNA gate's peak closer to the new figures than to the old.

## 5. Budgets

A bench added to CI states its CPU time a corner here, measured with `make cpu-time`, and CI as a whole stays
within 20 minutes on 8 cores and 150 CPU-minutes (the user time of `time bash .ci/run`), so that a 2-core machine
finishes within CI's two hours. The table gives each bench's budget a corner, the runs that CI makes of it, and
what those runs cost in this revision.

| Bench | Budget a corner (s) | Runs in CI | This revision, sum of CI's runs (s) |
|---|---|---|---|
| tx | 120 a run | 7 | 256 |
| main | 240 | 5 | 941 |
| drv | 120 | 5 | 274 |
| hbm | 100 | 5 | 341 |
| trim | 480 (21 runs) | 105 | 707 (bench before section 6) |
| model | 70 | 5 | 168 |
| ramp | 70 | 5 | 207 |
| rx | 45 | 5 | 123 |
| stab | 50 | 5 | 121 |
| leak | 25 | 5 | 18 |
| loop | 10 | 5 | 18 |
| power | 50 | 1 | 28 |
| flow | 90 | 1 | 63 |
| logic | 5 | 1 | 0 |

The last column is the sum of the wall times of CI's runs (each run's folder, first to last file), eight side by
side on 8 cores, from the CI run of revision d14e0df. Since revision a03d1dd the main bench runs with the default
charge floor (failure 43), which costs about a fifth more: `make cpu-time BENCH=main` gave 175 s at ff_cold and
155 s at ss_hot on that revision, with one other simulation beside it. That run took 649 s of wall time and 64.9 CPU-minutes: about
56 in the whole front end's configuration, 8.7 in the four blocks' own (DRC, LVS, extraction and their rows) and
the rest in the tests and the layouts. The open work adds to it: the zap modes on every pin and supply, with a
1 kV zap of the extracted core at about 75 s over the hbm bench's 1 us window, the LNA and bias extracted in every run, which
raises the cost of every time point, and the PA driver's benches (pa, pa_vswr, pa_stab and pa_zap). With the trim
bench of section 6 they may take up to about 65 CPU-minutes before CI reaches 150, and each states its CPU time a corner in this table as it
lands.

A new user's first command, `make sim`, runs every bench but the flow once at tt and prints its table. On a fresh
clone of revision d14e0df, with nothing beside it on 8 cores, it built the layouts and printed the table in 212 s
of wall time (12.4 CPU-minutes). The flow is left to `make flow`, since it alone takes about five minutes.

## 6. The trim bench at the VDD pin

Since revision 2090d5a the trim bench reads the whole front end at its VDD pin, with the drawn blocks extracted.
A sample makes one run of the front end without its switch, for the nodesets, and three of the whole front end:
the mid code, the code that the script asks for, and the held and mid codes at the corner. Each whole run parses
for about 2.5 s and solves a point in about 1.2 s; the nominal run reads all sixteen codes. `signoff sim
signoff/switchguard.toml trim --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on that revision, alone on 8 cores, took
2161 s of user time for its 105 runs, about 410 s a corner where the bench took 145 to 214 s before, so the trim
rows add about 20 CPU-minutes to CI. Per-corner figures from `make cpu-time` were not measured for this bench.

