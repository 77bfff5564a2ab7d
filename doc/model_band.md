# RX noise figure and gain over the band, from the model

## 1. Run

Every figure in this document comes from one run of the model bench at every corner, with its band mode set:

    MODEL_BAND=1 signoff sim signoff/switchguard.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --out build/model_band

At each corner and band point the bench ran the ANT-side network, the switch and the LNA as blocks and wrote their
stage parameters to a file. The model (`model/`) then computed the noise figure by the Friis cascade and the gain
from the switch's available gain and the LNA's transfer. The run took clamp, esd_trig, swdrv and trsw from their
extracted layouts and every other block from its schematic. The same run also simulated the whole front end on
transistors, as the rx bench does, and those figures appear in section 4 alone. No figure of this run misses its
limit. The 2440 MHz parameter files of this run are kept in `model/params/`.

## 2. Noise figure

The table gives the model's noise figure at ANT in dB, from the run of section 1 at the corner of each column. A
figure above the limit of 5.5 dB is marked as a miss.

| MHz | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 2400 | 2.64 | 2.13 | 3.61 | 2.05 | 3.36 |
| 2410 | 2.65 | 2.13 | 3.62 | 2.05 | 3.37 |
| 2420 | 2.66 | 2.14 | 3.62 | 2.05 | 3.37 |
| 2430 | 2.66 | 2.15 | 3.63 | 2.06 | 3.38 |
| 2440 | 2.67 | 2.16 | 3.64 | 2.06 | 3.38 |
| 2450 | 2.68 | 2.16 | 3.65 | 2.07 | 3.39 |
| 2460 | 2.68 | 2.17 | 3.66 | 2.08 | 3.40 |
| 2470 | 2.69 | 2.18 | 3.67 | 2.08 | 3.41 |
| 2480 | 2.70 | 2.19 | 3.68 | 2.09 | 3.41 |

## 3. Gain

The table gives the model's gain from ANT to LNA_OUT in dB, against the incident wave as the rx bench defines it,
from the run of section 1 at the corner of each column. A figure below the limit of 10 dB is marked as a miss.

| MHz | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 2400 | 20.63 | 22.07 | 21.01 | 19.45 | 18.90 |
| 2410 | 20.70 | 22.09 | 21.02 | 19.54 | 18.99 |
| 2420 | 20.76 | 22.09 | 21.01 | 19.63 | 19.08 |
| 2430 | 20.82 | 22.08 | 21.00 | 19.71 | 19.17 |
| 2440 | 20.87 | 22.06 | 20.97 | 19.79 | 19.25 |
| 2450 | 20.91 | 22.03 | 20.93 | 19.87 | 19.33 |
| 2460 | 20.95 | 21.99 | 20.87 | 19.94 | 19.40 |
| 2470 | 20.97 | 21.93 | 20.81 | 20.01 | 19.47 |
| 2480 | 20.99 | 21.87 | 20.74 | 20.07 | 19.53 |

## 4. Model against transistors

The table sets the model beside the whole front end on transistors, both from the run of section 1 on the same
netlists, and gives the largest difference over the band at each corner. A noise figure difference above 0.5 dB is
marked as a miss.

| Corner | NF at 2440 MHz, model | NF at 2440 MHz, transistors | Largest NF difference | Largest gain difference |
|---|---|---|---|---|
| tt | 2.67 dB | 2.67 dB | 0.005 dB | 0.006 dB |
| ss_cold | 2.16 dB | 2.15 dB | 0.003 dB | 0.004 dB |
| ss_hot | 3.64 dB | 3.64 dB | 0.003 dB | 0.004 dB |
| ff_cold | 2.06 dB | 2.06 dB | 0.007 dB | 0.010 dB |
| ff_hot | 3.38 dB | 3.38 dB | 0.007 dB | 0.008 dB |
