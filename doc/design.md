# SwitchGuard design notes

These notes hold the reasoning behind the sizes in `ip/`, which the netlists keep only as short labels. Figures are
from the schematic unless a line says extracted, and each names its run: a bench and corner (for example "tx,
ss_hot") is `signoff sim signoff/switchguard.toml BENCH --corner CORNER`; "hand" is an estimate from the kit's model
cards or lone-device runs that were not kept.

## 1. Switch

The switch is a series-shunt pair on each side in sg13_hv (L 0.45 um). ANT and TXN sit at VB, 1.07 V at VDDH 3.0 V
(a 36k / 20k rhigh divider, 57 uA), so that the 8 dBm tone (0.79 V peak, 1.06 V into a 2:1 mismatch) never takes a
drain below VSS. RXN sits at VB in RX and at 0 V in TX, because the RX shunt's source must be VSS for the zap.

Every gate is fed through 5k. At 2.44 GHz that is far above the 28 ohm of a 2.3 pF gate, so each gate follows its
channel and the on switches stay linear under the tone. The hand figures for sg13_hv_nmos at L 0.45 um are
Ron x W of 2.0 kohm um at VGS 2.3 V, 2.3 fF/um of gate when on, 0.39 fF/um of off drain capacitance and 0.35 mA/um
of saturation current at VGS 2.5 V.

The table below gives each device's reason.

| Device | Size | Set by |
|---|---|---|
| RX series | 1.1 mm | the zap, which it carries saturated (its gate is at most ANT less a diode drop); 1.0 mm gave 5.57 V at ANT at ss_hot with the metal estimates, 1.1 mm gives 5.34 V (hbm, ss_hot) |
| RX shunt | 2.4 mm | the zap in triode to VSS: RXN 0.64 V at the 0.67 A peak (hbm, ss_hot) |
| TX series | 2.4 mm | TX loss: with the antenna coil in, the loss stops falling beyond 2.4 mm |
| TX shunt | 60u | about 35 ohm from TXN to VB in RX; larger costs TX loss |
| RX series gate-source | 0.5 pF | holds the off series' gate to RXN in TX; without it the gate followed ANT's swing by half and rectified enough to pull ANT below VSS at ff_hot |
| TX shunt gate-to-VB | 3 pF | break-before-make on the TX pair (section 4) |
| TXIN block | 32 pF | 4 pF cost 0.35 dB of TX loss against ANT's shunt capacitance |
| ANT feed | 10k | 200 x 50 ohm, 0.02 dB of noise figure |
| Pull-ups | 2 x 300u hv PMOS | lift both RX gates within nanoseconds of a zap |

Most of the TX loss is the TX series itself. A 1 ohm resistor in its place gives 0.52 dB at ss_hot, the device with
its body on its source 0.63 dB: the channel's coupling to the grounded substrate dissipates about 1 dB, and the
device's width is no lever. A 10 nH coil (Q 12) behind a 20 pF block from ANT to VSS, outside the core, resonates
the off switch capacitance on ANT in both modes. It takes about 0.1 dB off the TX loss and 0.2 dB off the RX noise
figure at ss_hot (small-signal runs of scratch copies of the tx deck; rx, ss_hot).

## 2. Trigger, ESD bus and detector

During a positive ANT-to-VSS zap the trigger diode charges ESDBUS from ANT, and Cbus (10 pF) holds the bus up in the
first nanoseconds while the detector's RC node is still low. The first inverter then drives its output to the bus
and the second pulls ESD_N to VSS, which turns both pull-ups on. In operation Rbus (200k) holds ESDBUS at VDDH, above
ANT's highest excursion, so the diode stays reverse biased and ESD_N at the bus keeps the pull-ups off.

The trigger is the kit's diodevdd_2kv (8 ohm, 0.35 A knee, 30 fF). The kit's dpantenna is fitted for reverse bias
only and gives about 8 kohm forward at a usable size, which cannot charge the bus in time. The detector's time
constant is 100k x 5 pF = 0.5 us, long beside the 150 ns HBM decay and short beside a 10 us supply ramp (the node
lags the ramp by 0.18 V). A 2 pF capacitor on ESD_N holds it low against the pull-ups' gate coupling before the
first inverter's output is up; without it ESD_N reached 1.4 V 0.75 ns into the zap (hbm, tt).

## 3. VDDH clamp

The clamp is a 2 mm sg13_hv NMOS between VDDH and VSS with an RC-inverter detector on its own supply VDET. VDET is
fed from VDDH through a diode and from ESDBUS through a diode and 5k, so the bus never charges the rail through the
detector and the clamp's driver cannot rob the bus in the first nanoseconds of an ANT zap. Its off leakage at ff,
125 C and 3.6 V is 0.13 nA/um at L 0.45 um (hand), 0.26 uA for 2 mm. A 100k resistor holds the clamp's gate while VDET
is below threshold early in a ramp; without it the drain's overlap capacitance lifted the floating gate to 0.32 V.

## 4. Drivers

Each of the four channels is a VDD input inverter pair, a hv level shifter (NMOS inputs, weak cross-coupled PMOS), a
hv inverter and an output stage whose PMOS leg carries Rup. Turn-off is through Rg alone (the output NMOS is 0.13 to
0.19k); turn-on is through Rg and Rup, 200k (40 Rg), or 400k on the RX series channel. The times follow the resistor
ratio, both rppd, so break-before-make holds over corners:

    t_off(V) = (Rg + Rn) Cg ln(VDDH / V)
    t_on(V)  = (Rg + Rup + Rp) Cg ln(VDDH / (VDDH - V))

Margins are read at 0.4 V, below the lowest hv NMOS threshold of the five corners (0.41 V at ff_hot), with the
switch's own gates as loads: below threshold a MOS gate holds only part of its inversion charge, so a turning-on
gate crosses threshold about twice as early as a linear capacitor predicts. The RX series channel turns on through
400k because with 200k it crossed 0.4 V before the RX shunt had fallen below it at ff_hot. The small TX shunt carries
a 3 pF gate-to-VB capacitor for the same reason on the TX pair. Full turn-on takes about 2 us.

The VDD-present detector is an hv NMOS gated by VDD against a 2.2 uA long-channel PMOS. While VDD is low its buffered
output forces each latch to the safe state (series off, shunts on); the latch then holds that state until an input
NMOS overpowers it, so a half-risen VDD leaves it in place. It releases at VDD = 0.78 to 0.88 V, below the 1.08 V
minimum (drv, on a 200 ns VDD edge). Rup also limits what a zap pushes from a pulled-up gate through the output PMOS's
drain-well diode into the unpowered VDDH, to about 20 uA at 5 V.

## 5. LNA

The LNA is an inductively degenerated cascode in sg13_lv at L 0.13 um. At 8.3 uA/um (tt) the input device has
0.11 mS/um of gm, 1.13 fF/um of gate capacitance and an fT of 16 GHz (hand). M1 is 600 um at 5 mA, so gm is about
67 mS and Cgs about 0.68 pF.

    Rin = gm Ls / Cgs                          (about 35 ohm with Ls = 0.5 nH)
    w (Lg + Ls) = 1/(w Cgs) + 1/(w Cc) + X_src (about 100 ohm, so Lg about 6 nH)

The source seen from RXN back through the on switch is about 34.7 - j13.1 ohm at 2.44 GHz (hand AC run of the
switch, pad and port, tt), which the match absorbs. The tank is Ld = 2 nH (Q 12) with Ct and a 270 ohm rppd that
hold the loaded Q near 5: a 10 % capacitor corner moves f0 by about 4 %, which costs 0.7 dB, where a loaded Q of 11
would have cost 3 dB.

## 6. Bias and trim

IREF (50 uA) enters two stacked diodes: an L 2 um cascode diode above the L 8 um mirror input of 43.5 units, a
unit being two 1 um fingers. Every output cascode has its gate on IREF, so every mirror drain sits at the mirror's
own gate voltage, 0.30 V at ff_hot to 0.42 V at ss_cold, and the mirror stays saturated where its threshold falls
to 0.1 V at 125 C. Is and Ig, on VBIAS and G, go without a cascode, which would have no headroom on VBIAS. IREF itself sits at 0.53 to 0.84 V, which is the compliance the reference must give. A base of
45.5 units and binary bits of 1, 2, 4 and 8 units, each unit a separate instance, sink from PG through their
cascodes. A bit is switched at its units' gates, by a pass device to the mirror gate and a pull-down, so no switch
sits in the current path. PG feeds the PMOS mirror, which sources 17.125 times that into the replica's drain X.
The replica is 1:5 of M1 and M2 with their finger size and a 3.2 ohm degeneration that stands for Ls's loss. Msh
passes the surplus to VBIAS against Is (23 units), so VBIAS integrates on 20 pF until the replica takes the
mirrored current:

    I_rep = 17.125 I_t - I_s,    I_t = IREF (45.5 + code) / 43.5,    I_s = 23 IREF / 43.5,    I_LNA = 5 I_rep
    step  = 17.125 / (17.125 (45.5 + 8) - 23) = 1.92 % of the mid-code current

The LNA takes 5.03 to 5.05 times the replica's current rather than 5, because M2's drain sits at VDD and M2r's
at X. X is held at VDD - 0.25 V by Mg and Rg at Msh's current density, so M2r's drain follows M2's and the held
code tracks supply and temperature. The loop's crossover is 20 to 32 MHz with 62 to 66 degrees of phase margin at
codes 0 and 15 over the five corners (loop).

The kit draws each instance's L once, with 2 nm at any width, which is 1.5 % of 0.13 um, and at M1's current
density the drain current moves 1.7 times that. With M1 and the 1:10 replica each one instance, the mid-code
current spread by 4.6 % at ff (100 samples with the reference held at 50 uA), and runs with the mismatch switched
off in all but one group of devices gave M1 2.6 %, the replica's M1 3.1 %, the PMOS mirror 0.5 % and every other
group under 0.15 % (scratch runs of bias and lna, not kept). M1 is now two instances of 30 fingers and the replica
1:5 in six instances of two fingers: M1 gives 1.9 % and the whole device spread is 2.6 %. More M1 instances would
cut further, but the kit adds its outer fringe capacitance once an instance: thirty two-finger instances cost
1.3 dB of gain, while two cost 0.04 dB (rx, tt and ss_hot, on the old bias).

With the reference's +-5 %, the mid-code current at 27 C and 1.2 V is 5.148 mA +- 4.01 % (one sigma) over 200
samples at ff (trim, ff_hot and ff_cold, `--samples 200`, when the bench ran the bias and LNA alone). Codes 0 and 15 sit 15.4 % below and
13.6 % above it, a step of 1.93 %, so the population's spread at 3.5 sigma, 4.42 to 5.87 mA, comes to 5.0 mA
within the codes with 0.5 % to spare at the low end and 0.7 % at the high end. The mid code sits 3 % above
5.0 mA so that the two ends have equal room.

The held code drifts from its value at 27 C and 1.2 V as below, over the same 200 samples at each corner (ff:
those runs; tt and ss: the same seeds and reference draws through a scratch copy of the bench, which gives the
ff_hot figures to the last digit). The error is the full search's.

| Corner | Drift, mean | Drift, sd | Drift, least to greatest | Error after trim, worst |
|---|---|---|---|---|
| tt | 0 | 0 | 0 | 1.01 % |
| ss_cold | -0.47 % | 0.13 % | -0.79 to -0.12 % | 1.63 % |
| ss_hot | +0.51 % | 0.27 % | -0.20 to +1.20 % | 1.95 % |
| ff_cold | -0.25 % | 0.14 % | -0.59 to +0.17 % | 1.49 % |
| ff_hot | +0.89 % | 0.25 % | +0.22 to +1.51 % | 2.30 % |

Aiming the 27 C code 0.36 % below 5.0 mA centres these drifts (their range is -0.79 to +1.51 %); 0.42 % centres
their 3.5 sigma ends. At ff_hot the drift was 2.2 % before this design. The off bits' drain switches leaked 0.41 uA
into PG (0.8 %), the reference mirror ran in triode with its input drain 10 mV below the outputs' (0.4 %), the
PMOS mirror's two drains moved 9 mV apart (0.5 %), the replica took 0.3 %, and Is fell 4 % as its cascode lost
headroom on ff_hot's low VBIAS (0.2 %). Of the 0.8 % that remains at ff_hot (nominal devices), the reference
mirror's outputs give 0.3 %, because their cascodes sit at higher drain voltages than the input's diode. The PMOS
mirror gives 0.2 %, because Mpo's drain voltage grows 10 mV more than Mpr's, Msh2 being near the edge of
saturation. The replica gives 0.3 %, because
M2's drain sits at VDD and M2r's at VDD - 0.25 V. Raising X to VDD - 0.19 V would take 0.1 % off the last, but
leaves Mpo at the edge of saturation at 125 C.

Production trim (`tools/trim.py`) reads the VDD pin current at the mid code (1000) at 27 C and 1.2 V. The pin
carries the bias block's current beside the LNA's, both sides of the PMOS mirror and the loop's gate branch:

    I_bias = (18.125 (45.5 + code) + 11) IREF / 43.5,    1.127 mA at the mid code and 50 uA

The script takes that off, with IREF read at its pin, and solves the law for a code, then reads the pin once more
at that code and moves to the code nearest the aimed target on the line through the two readings. The bias block's
current is set by the reference and PMOS mirrors alone, and it is off the law by 0.48 % (one sigma over the trim
bench's 20 samples at each corner), which is 0.11 % of the LNA's current. The law's step differs from a
part's by its mismatch (1.93 % on transistors against the law's 1.92 % at ff, and up to several tenths of a step on
one part), and one reading alone left 12 of 200 ff parts a code away from their nearest on the earlier bias. The
target is aimed 0.4 % low, which centres the drift above. The figures after trim over the populations are in the
trim record.

The first cascode bias, made from the PMOS mirror, formed a second, dead state and a positive loop that defeated
the operating-point search at ss_cold (failure 19). The stacked diodes have a single operating point and need no
start-up circuit.

## 7. Metal resistance

Magic extracts capacitance only here, so the zap and TX paths carry their metal resistance as resistors at the top
level, beside the wire capacitance estimates of the routes between blocks. The switch's share is computed from its
drawn widths and via counts by a resistor-grid model of the straps (TopMetal2 11, TopMetal1 18, Metal3 to Metal5
88 mohm/sq; 9 ohm a cut for Via1 to Via4, 2.2 for TopVia1, 1.1 for TopVia2, every finger column carrying an equal
share). The routes to the pads are not drawn; they are taken as 100 um of TopMetal2, 30 um wide.

| Resistor | Path | Switch (drawn) | Pad route | Value |
|---|---|---|---|---|
| Rmant | ANT pad to the switch | | 0.04 ohm | 0.04 ohm |
| Rmvss | ANT strap to the RX series drains, RX series sources through RXN and the RX shunt to the VSS strap, VSS pad | 0.043 + 0.081 ohm | 0.04 ohm | 0.17 ohm |
| Rmtx | TXIN pad, DC block, TX series, ANT strap | 0.120 ohm | 0.04 ohm | 0.16 ohm |

The zap path thus carries 0.21 ohm (budget 0.5 ohm) and the TX path 0.20 ohm (budget 0.2 ohm). The RX branch's share
sits on the VSS side, where it also lifts RXN and the LNA gate in a zap.

## 8. Bench definitions

Gain is 20 log10 of LNA_OUT over the incident wave at ANT, half the port EMF. Noise figure is from `.noise`, with the
port resistor as the only source at 290 K (an instance temp of -10.15 gives 290 K in ngspice 45 at any circuit
temperature). TX loss is 8 dBm available at TXIN over the power in the antenna port. The tx bench reads its figures
with ANT's DC level settled under the tone. A run settles for 20 periods and reads the next 20 at 1/32-period
trapezoidal steps. The rectified current is the net DC current into ANT's node over that read (through the board's
and the TX block's ports, and the node's own slope), and it is preset as a current during the operating point of a
second run where the drift is 1 mV/us or more. The bench fails its own rows if ANT or ESDBUS still drifts by more
than 2 mV/us where it reads. Peaks and troughs under a tone come from the mean period's first ten harmonics, since
32 samples a period miss an extreme by up to 4 mV. The main bench reads each tone over exactly 20 periods from 4 ns
into its window, at an even trapezoidal step (46 a period in RX, 30 in TX). The CPU time of each bench is in
`doc/ci_time.md`.
