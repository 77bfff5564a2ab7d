# SwitchGuard at the crossings

The five corners take process, supply and temperature together in their worst directions. The crossings below take
them the other way, and pit the passives against the transistors. Each block's benches were run once at each
crossing, outside CI, with the drawn blocks extracted as in CI and the LNA, bias, logic, coils and pads as
schematics. Every row was met; nothing was mended for a crossing. The trim rows ran with 20 mismatch samples at
each crossing, and the break-before-make rows with 20 more (see section 3).

## 1. Crossings

The four crossings are defined in `crossings/corners.toml`.

| Crossing | Process | Temperature | VDD | VDDH | Passives |
|---|---|---|---|---|---|
| ss_cold_high | ss | -40 C | 1.32 V | 3.6 V | worst case |
| ff_hot_low | ff | 125 C | 1.08 V | 3.0 V | best case |
| ss_best_passives | ss | 125 C | 1.08 V | 3.0 V | best case |
| ff_worst_passives | ff | -40 C | 1.32 V | 3.6 V | worst case |

## 2. Figures

The figures below are from `make crossings`, whose commands are:

    signoff sim crossings/switchguard.toml rx stab lna_rx loop drv hbm leak ramp trim tx main \
        --corner ss_cold_high,ff_hot_low,ss_best_passives,ff_worst_passives --out build/crossings/switchguard
    signoff sim crossings/switchguard.toml trim loop --corner ... --out build/crossings/trim
    signoff sim crossings/esd_trig.toml esd_trig_fire esd_trig_hold --corner ... --out build/crossings/esd_trig
    signoff sim crossings/swdrv.toml bbm --corner ... --out build/crossings/swdrv
    signoff sim crossings/clamp.toml clamp_zap --corner ... --out build/crossings/clamp
    signoff sim crossings/trsw.toml trsw_loss --corner ... --out build/crossings/trsw

The whole front end's rows are listed first, then each drawn block's own rows. "Worst" is the worst of the four
crossings. The bias loop and trim rows come from the second command, run after the bias was redesigned for its
mismatch population (failure 32), with the production trim of two readings. The other rows are from the first
command on the earlier bias (a 1:10 replica at 5.03 mA, where the present one runs the LNA 3 % higher at the mid
code), and were not run again.

| Row | Limit | Worst | Where | Least | Greatest |
|---|---|---|---|---|---|
| RX gain | >= 10 dB | 18.95 dB | ff_hot_low | 18.95 dB | 22.28 dB |
| RX noise figure | <= 5.5 dB | 3.69 dB | ss_best_passives | 2.02 dB | 3.69 dB |
| S11 (stretch) | <= -10 dB | -15.4 dB | ss_best_passives | -20.7 dB | -15.4 dB |
| Stability mu | >= 1 | 1.002 | ss_cold_high | 1.002 | 1.002 |
| Bias loop phase margin | >= 45 deg | 61.0 deg | ss_cold_high | 61.0 deg | 67.6 deg |
| VDD current after power-up | >= 4.5 mA | 5.66 mA | ss_best_passives | 5.66 mA | 5.76 mA |
| TX loss | <= 1.5 dB | 1.17 dB | ss_best_passives | 0.78 dB | 1.17 dB |
| TX isolation (stretch) | >= 25 dB | 44.3 dB | ss_best_passives | 44.3 dB | 46.7 dB |
| Clamp gate under the tone | <= 0.25 V | 3.4 mV | ff_hot_low | 0.6 uV | 3.4 mV |
| Trigger's reverse bias under the tone | >= 0 V | 1.21 V | ff_hot_low | 1.21 V | 1.58 V |
| HBM, ANT and switch drains | <= 6 V | 5.03 V | ss_best_passives | 4.06 V | 5.03 V |
| HBM, LNA gate | <= 3 V | 1.02 V | ss_best_passives | 0.91 V | 1.02 V |
| Leakage at 125 C, 3.6 V | <= 2 uA | 0.35 uA | ff_worst_passives | 0.04 uA | 0.35 uA |
| Clamp gate on a 10 us ramp | <= 0.25 V | 52.6 mV | ff_worst_passives | 37.5 mV | 52.6 mV |
| Bias error after trim, 20 samples each | <= 4 % | 1.71 % | ff_hot_low, sample 10 | 0.01 % | 1.71 % |
| Bias error before trim (printed) | none | | | 0.21 % | 12.2 % |
| Trim DAC's differential non-linearity | <= 0.5 LSB | 0.006 LSB | ss_best_passives | 0.004 LSB | 0.006 LSB |
| Main: RX gain | >= 10 dB | 18.99 dB | ff_hot_low | 18.99 dB | 22.11 dB |
| Main: TX loss | <= 1.5 dB | 1.17 dB | ss_best_passives | 0.79 dB | 1.17 dB |
| Break-before-make, RX pair, RX to TX | >= 0 ns | 72.5 ns | ss_cold_high | 72.5 ns | 102.0 ns |
| Break-before-make, RX pair, TX to RX | >= 0 ns | 59.3 ns | ff_hot_low | 59.3 ns | 73.0 ns |
| Break-before-make, TX pair, RX to TX | >= 0 ns | 21.6 ns | ss_cold_high | 21.6 ns | 25.0 ns |
| Break-before-make, TX pair, TX to RX | >= 0 ns | 71.9 ns | ff_hot_low | 71.9 ns | 83.6 ns |
| ANT's drift under the tone | <= 2 mV/us | 0.45 mV/us | ff_hot_low | 0.05 mV/us | 0.45 mV/us |
| ESDBUS's drift under the tone | <= 2 mV/us | 0.03 mV/us | ff_hot_low | 0.01 mV/us | 0.03 mV/us |
| ANT's trough, 100 ohm antenna, 1.08 V and 3.0 V | >= 0 V | 0.147 V | ff_worst_passives | 0.147 V | 0.182 V |
| ANT's trough, 50 ohm | >= 0 V | 0.384 V | ff_hot_low | 0.384 V | 0.579 V |
| Trigger: ESD_N, 2 to 100 ns into a zap | <= 0.5 V | 0.082 V | ff_hot_low | 0.047 V | 0.082 V |
| Trigger: ANT in a zap, switch's RX branch as path | <= 6 V | 5.25 V | ss_best_passives | 4.16 V | 5.25 V |
| Trigger: pull-up gate drive in operation | <= 0.1 V | 2.3 uV | ff_hot_low | | |
| Trigger: leakage | <= 0.5 uA | 0.035 uA | ff_hot_low | | |
| Drivers: RX pair, RX to TX | >= 0 ns | 31.3 ns | ff_worst_passives | 31.3 ns | 47.1 ns |
| Drivers: RX pair, TX to RX | >= 0 ns | 34.2 ns | ff_worst_passives | 34.2 ns | 51.2 ns |
| Drivers: TX pair, RX to TX | >= 0 ns | 60.2 ns | ss_cold_high | 60.2 ns | 70.7 ns |
| Drivers: TX pair, TX to RX | >= 0 ns | 32.1 ns | ff_hot_low | 32.1 ns | 40.6 ns |
| Drivers: safe state, series gates | within 0.1 V of 0 | 44 nV | ff_hot_low | | |
| Drivers: safe state, shunt gates | >= 2.5 V | 3.00 V | ff_hot_low | 3.00 V | 3.59 V |
| Drivers: static VDDH current | <= 5 uA | 3.90 uA | ff_worst_passives | 1.45 uA | 3.90 uA |
| Clamp: VDDH peak in a 1 kV VDDH zap | <= 6 V | 3.78 V | ss_best_passives | 3.34 V | 3.78 V |
| Clamp: leakage | <= 1 uA | 0.24 uA | ff_hot_low | | |
| Switch: RX loss, alone between 50 ohm ports | <= 3.45 dB | 3.28 dB | ss_best_passives | 2.73 dB | 3.28 dB |
| Switch: TX loss, alone between 50 ohm ports | <= 1.85 dB | 1.72 dB | ss_best_passives | 1.26 dB | 1.72 dB |

The drivers' block bench loads each output with the switch's own gate sizes but drives the enables from ideal
sources through 2k; its margins differ from the whole front end's drv bench, which includes the mode logic.

## 3. Mismatch

Matching matters in the bias replica and its trim DAC, which the locked trim rows take over 20 samples at each of
the five corners in CI. Nothing else in the design rests on matched devices, but break-before-make rests on
resistor ratios and on the level shifters' trip points, so its four rows were also run over 20 samples at ff_cold
and ff_hot, where the margins are least, and over 20 samples at each crossing
(`signoff sim crossings/switchguard.toml drv --corner ff_cold,ff_hot --samples 20 --out build/crossings/mismatch`).
Mismatch moved no margin by more than 0.6 ns.

The table gives the least margin over the samples.

| Row | ff_cold and ff_hot, 40 samples | The four crossings, 80 samples |
|---|---|---|
| RX pair, RX to TX | 58.6 ns (ff_cold, sample 19) | 71.4 ns (ss_cold_high, sample 19) |
| RX pair, TX to RX | 38.7 ns (ff_hot, sample 12) | 58.8 ns (ff_hot_low, sample 12) |
| TX pair, RX to TX | 18.4 ns (ff_cold, sample 16) | 21.5 ns (ss_cold_high, sample 11) |
| TX pair, TX to RX | 54.5 ns (ff_cold, sample 20) | 71.7 ns (ff_hot_low, sample 20) |
