# SwitchGuard datasheet

ESD-protected 2.4 GHz receive front end, antenna pad to LNA output, IHP SG13G2.

## 1. Description

SwitchGuard takes the antenna pad of a 2.4 GHz industrial transceiver to the input of its mixer. It contains a
series-shunt T/R switch in thick-oxide devices, an inductively degenerated cascode LNA with a replica bias and a
4-bit trim, the switch drivers on VDDH with their mode logic, and the ESD network. Its headline figure is the noise
figure at the antenna pin with the protection in place.

No full-size diode or SCR loads ANT. A positive zap from ANT to VSS is carried by the switch itself: a small
trigger diode (the kit's diodevdd_2kv) charges an ESD bus from ANT, and the bus powers an RC-inverter detector
which turns the RX series and RX shunt on through two PMOS pull-ups, so the current flows from ANT to VSS through
the two channels. The bus also feeds, through a diode and 5 kohm, the detector of the VDDH rail clamp. In normal
operation the trigger and clamp never conduct.

The switch, trigger and detector, clamp and drivers are drawn in Magic from the kit's device generators. The LNA,
bias, coils and pads are schematic, with coils and pads as lumped models of stated Q outside the drawn core. The
mode logic is routed by the kit's stock OpenROAD flow, and its routed netlist is what the analog benches simulate.

## 2. Pins

The IP has the following pins.

| Pin | Direction | Description |
|---|---|---|
| ANT | RF in/out | antenna pad, 50 ohm, AC-coupled on the board; sits at VB (about 1.07 V at VDDH = 3.0 V) |
| TXIN | RF in | transmit input from the PA, 50 ohm, AC-coupled inside the IP (32 pF) |
| LNA_OUT | RF out | LNA output into the mixer input (an sg13_lv_nmos gate, W 16 um, L 0.13 um, behind 1 pF) |
| RX_SEL | digital in | 1 selects RX, 0 selects TX (VDD logic levels) |
| TRIM3..TRIM0 | digital in | LNA bias trim code, binary; 1000 is the untrimmed mid code |
| IREF | analog in | reference current, 50 uA into the pin |
| VDD | supply | LNA, bias and logic, 1.08 to 1.32 V |
| VDDH | supply | switch drivers, VB divider and VDDH clamp, 3.0 to 3.6 V |
| VSS | ground | common ground and zap return |

## 3. Modes and operating conditions

The switch state follows RX_SEL while both supplies are up. The drivers force a safe state whenever VDD is
missing, and the ESD network takes over when the IP is unpowered.

| Mode | RX series | RX shunt | TX series | TX shunt | Note |
|---|---|---|---|---|---|
| RX (RX_SEL = 1) | on | off | off | on | LNA biased, ANT to LNA_OUT |
| TX (RX_SEL = 0) | off | on | on | off | LNA input behind an off series and an on shunt |
| VDDH up, VDD low | off | on | off | on | forced by the drivers' VDD-present detector |
| Zap, unpowered | on (pull-up) | on (pull-up) | off | off | ANT to VSS through the two RX channels |

Break-before-make holds at every change because each gate turns off through its gate resistor alone and turns on
through that resistor and a larger one in the driver.

The figures in this datasheet hold over the conditions below, which the five corners of the sign-off take in their
worst combinations.

| Condition | Range |
|---|---|
| VDD | 1.08 to 1.32 V |
| VDDH | 3.0 to 3.6 V |
| Temperature | -40 to 125 C |
| IREF | 50 uA within +-5 %, flat in temperature |
| VDDH rise from 0 V | 10 us or slower; a faster ramp can turn the VDDH clamp on |
| Corners | tt (27 C, 1.2 V, 3.3 V); ss_cold and ss_hot (-40 and 125 C, 1.08 V, 3.0 V, worst-case passives); ff_cold and ff_hot (-40 and 125 C, 1.32 V, 3.6 V, best-case passives) |

## 4. Performance summary

The tables below give every row of the specification and the project's own rows, one table for each netlist
source: the typical corner (the worst of its samples where a row takes mismatch) and the worst of the five corners
with where it fell. They are written by `tools/summary.py` from the runs named above each.

### 4.1 Extracted core

The figures below come from `signoff run signoff/switchguard.toml`, the run that CI makes, on revision a03d1dd,
whose benches and circuits are this revision's ("the CI run" below). The switch, trigger and detector, clamp and
drivers are extracted from their layouts, and the LNA, bias, coils, pads and routed logic are netlists. This is the
source that sign-off judges.

| Row | Limit | Unit | Extracted tt | Extracted worst | Extracted status |
|---|---|---|---|---|---|
| rx_gain | >= 10 | dB | 20.93 | 19.27 (ff_hot) | met |
| rx_nf | <= 5.5 | dB | 2.656 | 3.622 (ss_hot) | met |
| s11 | <= -10 (stretch) | dB | -21.1 | -15.78 (ff_hot) | met |
| stability | >= 1 |  | 1.002 | 1.002 (ss_cold) | met |
| bias_loop | >= 45 | deg | 63.36 | 61.85 (ss_cold) | met |
| startup | >= 4.5 | mA | 6.372 | 6.35 (ff_cold) | met |
| tx_il | <= 1.5 | dB | 0.9114 | 1.151 (ss_hot) | met |
| tx_isolation | >= 25 (stretch) | dB | 45.64 | 44.04 (ss_hot) | met |
| clamp_tone | <= 0.25 | V | 5.769e-06 | 0.003879 (ff_hot) | met |
| trigger_tone | >= 0 | V | 1.395 | 1.204 (ss_cold) | met |
| hbm_ant | <= 6 | V | 4.457 | 5.031 (ss_hot) | met |
| hbm_drain | <= 6 | V | 4.457 | 5.031 (ss_hot) | met |
| hbm_gate | <= 3 | V | 0.9695 | 0.9695 (tt) | met |
| leakage | <= 2 | uA | 0.09708 | 0.3438 (ff_cold temp=125 vddh=3.6) | met |
| clamp_ramp | <= 0.25 | V | 0.04406 | 0.05006 (ff_hot) | met |
| trim_error | <= 4 | % | 1.208 | 1.947 (ff_hot sample 13) | met |
| trim_before | printed (stretch) | % | 12.92 | 13.18 (ss_hot sample 15) | printed |
| power_rx | <= 13 | mW | 7.822 | 7.822 (tt) | met |
| main_rx_tt | >= 10 | dB | 20.95 | 20.95 (tt) | met |
| main_rx | >= 10 | dB | 20.95 | 19.3 (ff_hot) | met |
| main_tx_tt | <= 1.5 | dB | 0.9114 | 0.9114 (tt) | met |
| main_tx | <= 1.5 | dB | 0.9114 | 1.151 (ss_hot) | met |
| model_nf | <= 0.5 | dB | 0.0043 | 0.0071 (ff_hot) | met |
| logic_bench | <= 0 |  | 0 | 0 (tt) | met |
| logic_reset | <= 0 |  | 0 | 0 (tt) | met |
| flow_setup | >= 0 | ns | 5.654 | 5.654 (tt) | met |
| flow_hold | >= 0 | ns | 0.2086 | 0.2086 (tt) | met |
| flow_route | <= 0 |  | 0 | 0 (tt) | met |
| bbm_rx_to_tx | >= 0 | ns | 74.35 | 59.46 (ff_cold) | met |
| bbm_tx_to_rx | >= 0 | ns | 68.27 | 39.19 (ff_hot) | met |
| bbm_tx_pair_rx_to_tx | >= 0 | ns | 22.92 | 18.48 (ff_cold) | met |
| bbm_tx_pair_tx_to_rx | >= 0 | ns | 77.17 | 54.6 (ff_cold) | met |
| tx_settled_ant | <= 2 | mV/us | 0.1796 | 0.6736 (ff_hot) | met |
| tx_settled_bus | <= 2 | mV/us | 0.1648 | 0.2818 (ff_cold) | met |
| tx_ant_trough_vswr2 | >= 0 | V |  | 0.1528 (ss_cold rant=100 vdd=1.08 vddh=3.0) | met |
| tx_ant_trough | >= 0 | V | 0.4787 | 0.3685 (ss_cold) | met |
| trim_dnl | <= 0.5 | LSB | 0.0039 | 0.0047 (ff_cold) | met |

### 4.2 Schematic

The figures below come from `signoff sim signoff/switchguard.toml rx stab loop tx hbm leak ramp power main trim drv
model --schematic --out build/schematic` on revision a03d1dd, with every block as its schematic. The logic's rows
do not depend on the analog netlist and were not part of this run; they are in table 4.1.

| Row | Limit | Unit | Schematic tt | Schematic worst | Schematic status |
|---|---|---|---|---|---|
| rx_gain | >= 10 | dB | 20.89 | 19.2 (ff_hot) | met |
| rx_nf | <= 5.5 | dB | 2.541 | 3.469 (ss_hot) | met |
| s11 | <= -10 (stretch) | dB | -17.82 | -14.34 (ff_hot) | met |
| stability | >= 1 |  | 1.002 | 1.002 (ss_cold) | met |
| bias_loop | >= 45 | deg | 63.36 | 61.85 (ss_cold) | met |
| startup | >= 4.5 | mA | 6.372 | 6.35 (ff_cold) | met |
| tx_il | <= 1.5 | dB | 0.9079 | 1.11 (ss_hot) | met |
| tx_isolation | >= 25 (stretch) | dB | 47.49 | 45.84 (ss_hot) | met |
| clamp_tone | <= 0.25 | V | 5.466e-06 | 0.00387 (ff_hot) | met |
| trigger_tone | >= 0 | V | 1.393 | 1.2 (ss_cold) | met |
| hbm_ant | <= 6 | V | 4.458 | 5.032 (ss_hot) | met |
| hbm_drain | <= 6 | V | 4.458 | 5.032 (ss_hot) | met |
| hbm_gate | <= 3 | V | 1.15 | 1.15 (ss_cold) | met |
| leakage | <= 2 | uA | 0.09699 | 0.3462 (ff_cold temp=125 vddh=3.6) | met |
| clamp_ramp | <= 0.25 | V | 0.03538 | 0.04167 (ff_hot) | met |
| trim_error | <= 4 | % | 1.282 | 2.128 (ff_hot sample 10) | met |
| trim_before | printed (stretch) | % | 8.534 | 9.343 (ss_hot sample 2) | printed |
| power_rx | <= 13 | mW | 7.822 | 7.822 (tt) | met |
| main_rx_tt | >= 10 | dB | 20.91 | 20.91 (tt) | met |
| main_rx | >= 10 | dB | 20.91 | 19.23 (ff_hot) | met |
| main_tx_tt | <= 1.5 | dB | 0.9074 | 0.9074 (tt) | met |
| main_tx | <= 1.5 | dB | 0.9074 | 1.109 (ss_hot) | met |
| model_nf | <= 0.5 | dB | 0.0012 | 0.0018 (ff_cold) | met |
| logic_bench | <= 0 |  |  |  | not run |
| logic_reset | <= 0 |  |  |  | not run |
| flow_setup | >= 0 | ns |  |  | not run |
| flow_hold | >= 0 | ns |  |  | not run |
| flow_route | <= 0 |  |  |  | not run |
| bbm_rx_to_tx | >= 0 | ns | 95.76 | 77.09 (ff_cold) | met |
| bbm_tx_to_rx | >= 0 | ns | 68.31 | 33.57 (ff_hot) | met |
| bbm_tx_pair_rx_to_tx | >= 0 | ns | 25.34 | 20.46 (ff_cold) | met |
| bbm_tx_pair_tx_to_rx | >= 0 | ns | 72.68 | 50.6 (ff_cold) | met |
| tx_settled_ant | <= 2 | mV/us | 0.08158 | 0.2039 (ss_cold) | met |
| tx_settled_bus | <= 2 | mV/us | 0.08699 | 0.338 (ff_hot) | met |
| tx_ant_trough_vswr2 | >= 0 | V |  | 0.1525 (ss_cold rant=100 vdd=1.08 vddh=3.0) | met |
| tx_ant_trough | >= 0 | V | 0.4787 | 0.3672 (ss_cold) | met |
| trim_dnl | <= 0.5 | LSB | 0.0039 | 0.0047 (ff_cold) | met |

### 4.3 Model

The model's own figures at each corner come from the model bench in the CI run of table 4.1: the Friis cascade of
the ANT-side network, the switch and the LNA, each from a block run at that corner, and the trim law with Pelgrom
mismatch from the kit's mismatch parameters.

| Row | Model figure | Limit | Unit | tt | Worst | Status |
|---|---|---|---|---|---|---|
| rx_gain | model's gain | >= 10 | dB | 20.93 | 19.26 (ff_hot) | met |
| rx_nf | model's noise figure | <= 5.5 | dB | 2.66 | 3.625 (ss_hot) | met |
| model_nf | model against transistors | <= 0.5 | dB | 0.0043 | 0.0071 (ff_hot) | met |
| trim_error | model's 99.7th percentile of 2000 draws | <= 4 | % | 1.526 | 1.961 (ss_cold) | met |

## 5. RX path

Gain and noise figure across the band come from the same circuit as the rx bench, swept from 2.3 to 2.6 GHz. The
plots in this datasheet are written by `tools/plots.py` (`make plots`), each naming its run and netlist below it. The
2.40 to 2.48 GHz band is shaded. The model's figures at every 10 MHz of the band and every corner are in
`doc/model_band.md` (`make model-band`).

![RX gain and NF over frequency](plot_rx_band.png)

![S11 over frequency](plot_s11.png)

At 2.44 GHz the extracted core gives 20.9 dB of gain and 2.66 dB of noise figure at tt, and 19.3 dB (ff_hot) and
3.62 dB (ss_hot) at the worst corners (table 4.1). S11 stays below -15.8 dB over the band at every corner. The
two-port's stability factor mu is at least 1.002 from 0.01 to 100 GHz, where it tends to 1 at both ends because the
two-port is nearly lossless there, and the bias block's replica loop has at least 61.9 degrees of phase margin at
codes 0 and 15. The model agrees with the transistors within 0.008 dB on noise figure and 0.01 dB on gain at every
corner. At tt it gives the ANT-side network (pad, trigger, antenna coil, off TX branch) a noise figure of 0.46 dB
and the RX switch 0.38 dB, ahead of the LNA's 1.83 dB at the switch's output impedance (model bench, CI run).

## 6. TX path

TX loss is the 8 dBm available at TXIN over the power delivered to the 50 ohm antenna port at 2.44 GHz, read by the
tx bench once ANT's DC level has settled under the tone, and by the main bench after an RX to TX change.

![TX loss over the corners](plot_tx_loss.png)

At 8 dBm the extracted core loses 0.91 dB at tt and 1.15 dB at ss_hot, in the tx bench and in the main bench
alike, and isolates the LNA by at least 44 dB. During the tone the VDDH clamp's gate rises by at most 3.9 mV, the
trigger diode keeps at least 1.2 V of reverse bias, and ANT's trough stays at or above 0.368 V into 50 ohm and
0.152 V into a 100 ohm antenna (VSWR 2:1) at the low supplies (CI run).

## 7. ESD behaviour

The zap bench applies the JS-001 human-body network (100 pF through 1500 ohm), calibrated at 0.670 A peak into a
short at 1 kV, from ANT to VSS with both supplies floating on their rail capacitance. The trigger diode and the
10 pF bus take the first nanoseconds while the detector turns both RX gates on, and the two channels then carry
the current. The schematic LNA sits behind the RX series, so its gate sees RXN through the
input network.

![HBM zap waveforms](plot_hbm.png)

The table gives the zap's peaks from the CI run (extracted core, schematic LNA).

| Figure | Limit | tt | Worst |
|---|---|---|---|
| ANT and switch drains | 6 V | 4.46 V | 5.03 V (ss_hot) |
| LNA gate | 3 V | 0.97 V | 0.97 V (tt) |
| ANT at 1.1 kV (0.737 A into a short, the JS-001 upper bound) | 6 V | | 5.31 V (ss_hot) |

The 1.1 kV figure comes from `signoff sim signoff/switchguard.toml hbm --corner ss_hot --at vzap=1100` on
revision d14e0df, extracted core. A zap into VDDH, with the clamp alone on 200 pF of rail, peaks at 3.79 V
(ss_hot, `signoff run signoff/clamp.toml` in CI). In operation the clamp and trigger leak at most 0.34 uA at 125 C and 3.6 V, and a 10 us
VDDH ramp, the fastest allowed, lifts the clamp's gate by at most 50.1 mV (CI run). The trigger block's own stretch row, the lower RX gate
at least 3 V 5 ns into the zap, is missed at ff_cold with 2.89 V (`signoff run signoff/esd_trig.toml` in CI); the
whole front end's zap rows are met there, and the item is listed in `signoff/pending`.

## 8. Bias and trim

The LNA current is set by a 1:5 replica of its input pair, fed by a PMOS mirror from a reference mirror with a
binary DAC of 1, 2, 4 and 8 units on a base of 45.5 units. Its law, with I_t the DAC's current and I_s the loop's
fixed 23-unit sink, is

    I_LNA = 5 (17.125 I_t - I_s),    I_t = IREF (45.5 + code) / 43.5,    I_s = 23 IREF / 43.5

so one code is 1.92 % of the mid-code current and the reach is -15.3 % to +13.4 % of it by the law (1.93 %,
-15.4 % and +13.6 % on transistors at ff). The mid code sits 3 % above 5 mA, so that the spread of the mid-code
current over mismatch and the reference's +-5 % has equal room at both ends. The IREF pin sits at 0.53 to 0.84 V
over the corners, which is the compliance the reference must give.

Production trim reads the VDD pin current twice and calls `tools/trim.py` after each reading. Both readings are
taken with the part as in the table below.

| Condition | Setting |
|---|---|
| Temperature | 27 C |
| VDD | 1.2 V; the current into the VDD pin is read |
| VDDH | 3.3 V |
| RX_SEL | 1 (RX) |
| IREF | the part's reference, from a source of its own and not from VDD; the current into the IREF pin is read |
| TRIM3..TRIM0 | 1000 for the first reading, then the code that the script asks for |
| LNA_OUT | the mixer input or open, with no DC load |
| ANT, TXIN | AC-coupled or open |

The VDD pin carries the bias block's current beside the LNA's, both sides of the PMOS mirror and the loop's gate
branch, which the script takes off by the law

    I_bias = (18.125 (45.5 + code) + 11) IREF / 43.5

with IREF as read (1.127 mA at the mid code and 50 uA). The switch drivers and the mode logic draw under 0.01 uA
from VDD under these conditions (the trim bench's whole front end against the model bench's bias block alone, on
the nominal parts at tt, ss and ff). The first call, with the mid-code reading, gives the code to read next; the
second, with the reading at that code, gives the code to set, the nearest to the target on the line through the
two readings. The target is aimed 0.4 % below 5 mA, which centres the held code's drift over supply and
temperature (-0.49 % at ss_cold to +0.95 % at ff_hot, the means of the trim bench's 20 samples). On the nominal
part at tt (trim bench, extracted blocks):

    tools/trim.py 6.2995 --iref-ua 50
    read_code = 6
    tools/trim.py 6.2995 6 6.0575 --iref-ua 50
    code = 6

The code is then held over supply and temperature. The trim bench does exactly this on the whole front end for
each of 20 mismatch samples at each corner, with the reference drawn within +-5 % from the sample's seed, and
judges the LNA's own current, read through its source coil. It prints the error after trim for the locked row and
the error before trim.

![Error after trim](plot_trim.png)

The table gives the LNA current's error in the trim rows of table 4.1 (switch, trigger, clamp and drivers
extracted, 20 samples a corner).

| Figure | Limit | tt | Worst |
|---|---|---|---|
| Error after production trim | 4 % | 1.21 % | 1.95 % (ff_hot, sample 13) |
| Error before trim (mid code) | printed | 12.92 % | 13.18 % (ss_hot, sample 15) |
| DAC differential non-linearity, nominal | 0.5 LSB | 0.004 LSB | 0.005 LSB (ff_cold) |

CI's 20 samples a corner cannot show the tail of the population, so the trim bench was also run over 200 samples
at ss_cold and ff_hot, the corners with the largest error after trim in the trim rows, each with the reference at
47.5 and at 52.5 uA, the two ends of its spread (`make trim-population` on revision 2090d5a, drawn blocks
extracted). The table gives the error after production trim there, beside the model's record (`make trim-record`,
`doc/trim_record.md`), which draws 10000 parts at each corner and reference from spreads fitted to a separate draw
of 50 transistor samples a corner and trims each from the same two pin readings.

| Figure | Limit | ss_cold, 47.5 uA | ss_cold, 52.5 uA | ff_hot, 47.5 uA | ff_hot, 52.5 uA |
|---|---|---|---|---|---|
| Transistors, 200 samples: mean and sd | | 0.84 % and 0.52 % | 0.93 % and 0.57 % | 0.62 % and 0.42 % | 0.73 % and 0.54 % |
| Transistors, 200 samples: worst | 4 % | 1.87 % (sample 164) | 2.06 % (sample 144) | 2.08 % (sample 1) | 2.14 % (sample 152) |
| Transistors, 200 samples: error before trim, worst | printed | 9.89 % | 18.40 % | 7.72 % | 17.39 % |
| Model, 10000 parts: mean, sd and 99.7 % point | | 0.80 %, 0.53 %, 1.91 % | 0.83 %, 0.56 %, 2.01 % | 0.62 %, 0.43 %, 1.77 % | 0.65 %, 0.45 %, 1.89 % |
| Model, 10000 parts: worst | 4 % | 2.12 % | 2.17 % | 2.02 % | 2.23 % |

No transistor sample is above 2.2 %. The held code's drift from 27 C and 1.2 V, which the aim of 0.4 % centres, is
-0.48 % at ss_cold and +0.92 % at ff_hot (means over the populations). With the reference at 52.5 uA the trim
reaches down to code 0, and at 47.5 uA up to code 13.

## 9. Crossings and mismatch

Each block's benches were also run at the four crossings of the ranges that the corners do not take (slow and
cold at high supply, fast and hot at low supply, and passives against the transistors). Every row was met there.
The full table, with its commands, is `doc/crossings.md`.

The table gives the crossings' worst figures for the rows with the least margin.

| Row | Limit | Worst at the crossings |
|---|---|---|
| RX gain | 10 dB | 18.95 dB (ff, 125 C, 1.08 V, 3.0 V) |
| RX noise figure | 5.5 dB | 3.69 dB (ss devices, best-case passives) |
| TX loss | 1.5 dB | 1.17 dB (ss devices, best-case passives) |
| HBM, ANT | 6 V | 5.03 V (ss devices, best-case passives) |
| Error after trim, 20 samples a crossing | 4 % | 1.71 % (ff, 125 C, 1.08 V, 3.0 V) |
| Break-before-make, TX pair, RX to TX | 0 ns | 21.6 ns (ss, -40 C, 1.32 V, 3.6 V) |

Matching matters in the bias replica and its DAC, which the trim rows take over 20 samples at every corner and
crossing, and in the drivers' break-before-make, whose rows were run over 20 samples at ff_cold, ff_hot and each
crossing. Mismatch moved no break-before-make margin by more than 0.6 ns.

## 10. Mode logic

The mode logic (`rtl/swctl.sv`) maps RX_SEL to the four driver enables. Its testbench checks the switch state that
the drivers would set against a reference model of the modes, including VDD missing, and its power-up test fails
on any unknown output once RX_SEL is driven.

The table gives the logic's figures from the CI run.

| Figure | Limit | Value |
|---|---|---|
| Failed checks of the testbench | 0 | 0 |
| Unknown outputs in the power-up test | 0 | 0 |
| Setup slack, worst of the slow and fast Liberty, 5 % derate | >= 0 ns | 5.65 ns |
| Hold slack, worst of the slow and fast Liberty, 5 % derate | >= 0 ns | 0.21 ns |
| Routing and DRC violations of the routed block | 0 | 0 |

The logic has no clock pin, so its ports are timed against a 10 ns virtual clock. The flow (`flow/run.sh`, `make
flow`) runs the kit's stock OpenROAD-flow-scripts with the slow and fast corners, checks the routed GDS with the
kit's KLayout deck (density rules left to the chip), reruns both testbenches on the routed netlist with the kit's
cell models, and writes `ip/swctl.sp` from it: six cells (an input buffer, an inverter and four output buffers).

## 11. Layout

The drawn core is four blocks, each from a Magic Tcl script of its own, each passing DRC and LVS in its own
sign-off configuration. Each also passes the kit's wide-line spacing rules (M1.e to M5.f, TM2.bR) and its latch-up
tie distance (LU.b) in `make rules`, which stands in for signoff's DRC on those rules (README, Known issues). The
pictures are written by `layout/render.py` (`make layout-png`) from the GDS that `make layout` builds.

| Block | Size | Configuration |
|---|---|---|
| Switch (`trsw`) | 256 x 220 um | `signoff/trsw.toml` |
| Trigger, bus and detector (`esd_trig`) | 160 x 109 um | `signoff/esd_trig.toml` |
| VDDH clamp (`clamp`) | 149 x 100 um | `signoff/clamp.toml` |
| Drivers (`swdrv`) | 100 x 55 um | `signoff/swdrv.toml` |

![Switch](layout_trsw.png)

![Trigger, bus and detector](layout_esd_trig.png)

![VDDH clamp](layout_clamp.png)

![Drivers](layout_swdrv.png)
