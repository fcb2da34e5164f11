# Crossings

Each bench of the driver was run once at the crossings of the specification's ranges that the
five sign-off corners leave out. The run is `make crossings` of 2026-12-25 on commit 497e4ad, signoff 1.6c, with core extracted from the layout, bias and gain_res as schematics.
This file is written by scripts/crossings_table.py from that run; do not edit it by hand.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_hv | ss | 1.98 V | -20 C | high |
| ff_hot_lv | ff | 1.62 V | 85 C | low |
| ff_cold_rchigh | ff | 1.98 V | -20 C | high |
| ff_hot_rchigh | ff | 1.98 V | 85 C | high |
| ss_cold_rclow | ss | 1.62 V | -20 C | low |
| ss_hot_rclow | ss | 1.62 V | 85 C | low |

## Figures at the crossings

| Row | Unit | ss_cold_hv | ff_hot_lv | ff_cold_rchigh | ff_hot_rchigh | ss_cold_rclow | ss_hot_rclow |
|---|---|---|---|---|---|---|---|
| function | mV | 3.164 | 3.822 | 3.187 | 3.234 | 3.887 | 3.874 |
| dc_gain | dB | 79.69 | 72.07 | 78.58 | 73.38 | 78.33 | 76.42 |
| ugb | MHz | 11.87 | 10.29 | 10.99 | 9.003 | 13.37 | 10.99 |
| phase_margin | deg | 77.94 to 80.72 | 69.01 to 72.49 | 76.8 to 79.26 | 76.33 to 78.71 | 70.11 to 74.14 | 69.48 to 73.42 |
| settle_rise | ns | 288.1 | 297 | 294.8 | 347.7 | 236.3 | 280.8 |
| settle_fall | ns | 273.8 | 287.7 | 278.7 | 333.5 | 226.4 | 270.7 |
| thd | dBc | -101.6 | -93.6 | -99.58 | -90.58 | -105.2 | -100.4 |
| wake_up | us | 0.59 | 0.508 | 0.58 | 0.618 | 0.524 | 0.523 |
| model_thd | dB | 0.07822 | 0.0006942 | 0.06625 | 0.00833 | 0.0532 | 0.0479 |
| margin_m5 | mV | 616 to 616.1 | 567.4 to 567.6 | 776.2 to 776.3 | 923.5 to 923.8 | 260.2 to 260.3 | 407 to 407.2 |
| margin_m1 | mV | 473 to 473.1 | 182.3 to 182.6 | 331.2 to 331.3 | 181.6 to 181.9 | 473.7 to 473.8 | 324.3 to 324.6 |
| margin_m2 | mV | 448.4 to 461 | 161.7 to 178.7 | 309.3 to 321.9 | 161.7 to 175.6 | 448.4 to 463.7 | 300.3 to 317.6 |
| margin_m6 | mV | 237.7 to 1239 | 216.2 to 1218 | 238.9 to 1240 | 215.5 to 1217 | 238.4 to 1239 | 214.3 to 1216 |
| margin_m7 | mV | 538 to 1534 | 150.1 to 1145 | 539.2 to 1535 | 507.6 to 1503 | 180.8 to 1175 | 148.5 to 1143 |
| margin_m12 | mV | 422.7 to 422.7 | 250.8 | 516.4 | 605.2 | 70.11 | 155 |
| zero_tracking | deg | 0.758 to 3.554 | 0.114 to 3.844 | 0.2 to 2.605 | 0.373 to 2.571 | 0.917 to 3.502 | 0.862 to 3.442 |
| stress_zero_tracking | deg | 0.3351 to 4.158 | 0.06148 to 4.758 | 0.3168 to 3.099 | 0.01745 to 2.908 | 1.109 to 4.77 | 0.7805 to 4.398 |
| stress_phase_margin | deg | 77.3 to 80.94 | 67.94 to 72.21 | 76.07 to 79.38 | 75.81 to 78.75 | 68.67 to 73.88 | 68.38 to 73.02 |
| stress_transfer | mV | 3.489 | 4.428 | 3.555 | 3.831 | 4.232 | 4.26 |
| stress_offset | mV | 0.0685 | 0.0122 | 0.0469 | 0.0248 | 0.0632 | 0.0446 |
| powerdown_current | uA | 7.462e-05 | 0.02625 | 0.0003511 | 0.05235 | 5.071e-05 | 0.0009305 |
| noise_corners | uV | 47.59 | 61.5 | 50.22 | 63.13 | 46.29 | 58.63 |
| supply_current_corners | uA | 203.8 | 202.1 | 205.1 | 207.1 | 197.3 | 201 |
| offset_nominal | mV | 0.1789 | 0.2199 | 0.1727 | 0.2324 | 0.1755 | 0.1723 |
| psrr_10k | dB | 99.04 | 97.72 | 99 | 98.93 | 92.29 | 95.67 |
| sample_settle_rise | ns | 256.1 | 436.8 | 296.8 | 282.4 | 375.8 | 429.9 |
| sample_settle_fall | ns | 212.8 | 158.4 | 216.8 | 263.9 | 134.1 | 158.1 |
| load_light | deg | 85.65 | 78.6 | 83.76 | 83.26 | 80.74 | 79.94 |
| load_heavy | deg | 72.97 | 63.46 | 72.14 | 71.7 | 64.18 | 63.49 |
| model_own_thd | dBc | -101.7 | -93.6 | -99.65 | -90.59 | -105.2 | -100.4 |
| model_own_settle_rise | ns | 242.9 | 256 | 235.3 | 278.8 | 205.6 | 243.4 |
| model_own_settle_fall | ns | 259.3 | 256.3 | 255.9 | 302.6 | 203.8 | 243.5 |
| model_own_phase_margin | deg | 79.5 | 71.26 | 78.2 | 77.65 | 72.62 | 71.84 |
| model_gain_agreement | dB | 0.000415 | 0.002381 | 0.0004671 | 0.000855 | 0.0009887 | 0.002394 |
| model_ugb_agreement | % | 0.06496 | 1.852 | 1.265 | 1.876 | 0.4422 | 0.756 |
| model_pm_agreement | deg | 0.2225 | 0.476 | 0.266 | 0.203 | 0.4232 | 0.4226 |
| model_settle_agreement | % | 15.71 | 13.83 | 20.19 | 19.81 | 12.98 | 13.34 |
| model_noise_agreement | % | 0.2968 | 0.1816 | 0.3708 | 0.3784 | 0.1717 | 0.2154 |
| model_fit_residual | nA | 0.3449 | 0.4787 | 0.3188 | 0.3681 | 0.2851 | 0.4885 |

## Verdict of the run

signoff judged every row over the five sign-off corners and the crossings together:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output error against the ideal -2 transfer, 1 Vpp at 10 kHz, typical | at most 20 | 3.4594 | mV | tt | 3.4594 | 3.4594 | met on the schematic |
| Peak output error against the ideal -2 transfer, 1 Vpp at 10 kHz | at most 20 | 3.8867 | mV | ss_cold_rclow | 3.1644 | 3.8867 | met on the schematic |
| Open-loop DC gain | at least 66 | 72.072 | dB | ff_hot_lv | 72.072 | 79.688 | met on the schematic |
| Open-loop DC gain at typical (stretch) | at least 80 | 77.797 | dB | tt | 77.797 | 77.797 | missed on the schematic (stretch) |
| Unity-gain bandwidth into 10 pF | at least 8 | 9.0035 | MHz | ff_hot_rchigh | 9.0035 | 13.373 | met on the schematic |
| Phase margin of the gain of -2 loop into 10 pF | at least 60 | 69.013 | deg | ff_hot_lv | 69.013 | 81.162 | met on the schematic |
| Settling of a rising 0.5 V output step to 0.05% | at most 1000 | 347.66 | ns | ff_hot_rchigh | 236.32 | 347.66 | met on the schematic |
| Settling of a falling 0.5 V output step to 0.05% | at most 1000 | 334.48 | ns | ss_hot | 226.37 | 334.48 | met on the schematic |
| THD at 1 Vpp output and 10 kHz | at most -70 | -90.58 | dBc | ff_hot_rchigh | -105.19 | -90.58 | met on the schematic |
| Input-referred noise from 10 Hz to 1 MHz, resistors included | at most 80 | 54.3 | uV | tt | 54.3 | 54.3 | met on the schematic |
| Supply current at 1.8 V and 27 C, replica and bias input included | at most 400 | 202.98 | uA | tt | 202.98 | 202.98 | met on the schematic |
| Untrimmed input offset, one sigma over 30 fixed-seed samples (stretch) | at most 3 | 0.77016 | mV | tt, sigma of 30 samples | 0.77016 | 0.77016 | met on the schematic (stretch) |
| Time from power-down release until the output stays within 1 mV of its final value | at most 10 | 0.635 | us | ss_hot | 0.491 | 0.635 | met on the schematic |
| Model against transistors on THD at 1 Vpp and 10 kHz | at most 3 | 0.087932 | dB | ss_cold | 0.00069416 | 0.087932 | met on the schematic |
| Tail M5, VDS minus VDSAT | at least 50 | 260.23 | mV | ss_cold_rclow | 260.23 | 923.79 | met on the schematic |
| Input device M1, VDS minus VDSAT | at least 50 | 181.6 | mV | ff_hot | 181.6 | 473.82 | met on the schematic |
| Input device M2, VDS minus VDSAT | at least 50 | 161.26 | mV | ff_hot | 161.26 | 463.67 | met on the schematic |
| Second stage M6, VDS minus VDSAT | at least 50 | 214.25 | mV | ss_hot | 214.25 | 1239.9 | met on the schematic |
| Second-stage load M7, VDS minus VDSAT | at least 50 | 147.53 | mV | ss_hot | 147.53 | 1535.3 | met on the schematic |
| Replica source M12, VDS minus VDSAT | at least 50 | 70.112 | mV | ss_cold | 70.112 | 605.21 | met on the schematic |
| Phase of the compensation zero less that of p2 at loop crossover, magnitude, at output levels 0.3, 0.8 and 1.3 V | at most 5 | 3.844 | deg | ff_hot_lv | 0.08 | 3.844 | met on the schematic |
| Zero less p2 phase at loop crossover with layout stress, magnitude, at output levels 0.3, 0.8 and 1.3 V | at most 5 | 4.7697 | deg | ss_cold_rclow | 0.017448 | 4.7697 | met on the schematic |
| Phase margin of the gain of -2 loop with layout stress, at output levels 0.3, 0.8 and 1.3 V | at least 60 | 67.913 | deg | ff_cold | 67.913 | 81.364 | met on the schematic |
| Peak output error against the ideal -2 transfer with layout stress, 1 Vpp at 10 kHz | at most 20 | 4.4284 | mV | ff_hot_lv | 3.4886 | 4.4284 | met on the schematic |
| Systematic input offset with layout stress, without mismatch | at least -1, at most 1 | 0.0701 | mV | ss_cold | 0.0118 | 0.0701 | met on the schematic |
| vdd current of the driver with pd high, bias input fed apart | at most 1 | 0.05235 | uA | ff_hot | 5.0707e-05 | 0.05235 | met on the schematic |
| Zero less p2 phase at loop crossover under mismatch (M10 against Mz, M11 against M6), every sample | at most 5 | 3.001 | deg | tt sample 7 | 0.037 | 3.001 | met on the schematic |
| Phase margin of the gain of -2 loop under mismatch, every sample | at least 60 | 72.884 | deg | tt sample 20 | 72.884 | 77.6 | met on the schematic |
| Peak output error against the ideal -2 transfer under mismatch (Rin and Rf units), every sample | at most 20 | 11.665 | mV | tt sample 23 | 2.0639 | 11.665 | met on the schematic |
| Input-referred noise from 10 Hz to 1 MHz at every corner (printed) | at most 80 | 63.134 | uV | ff_hot_rchigh | 46.294 | 63.134 | met on the schematic (stretch) |
| Supply current at every corner (printed) | at most 400 | 207.06 | uA | ff_hot | 197.26 | 207.06 | met on the schematic (stretch) |
| Systematic input offset without mismatch at every corner (printed) | at least -3, at most 3 | 0.2324 | mV | ff_hot_rchigh | 0.1663 | 0.2324 | met on the schematic (stretch) |
| Supply rejection at 10 kHz, referred to the input (printed) | at least 60 | 91.219 | dB | ss_cold | 91.219 | 101.13 | met on the schematic (stretch) |
| Settling to 250 uV of the 10 pF sampling capacitor switched onto vout = 1.3 V from 0.3 V (printed) | at most 1000 | 455.83 | ns | ss_hot | 256.08 | 455.83 | met on the schematic (stretch) |
| Settling to 250 uV of the 10 pF sampling capacitor switched onto vout = 0.3 V from 1.3 V (printed) | at most 1000 | 263.9 | ns | ff_hot_rchigh | 134.06 | 263.9 | met on the schematic (stretch) |
| Phase margin at vout = 0.8 V with 0.5 pF on vout (printed) | at least 60 | 78.398 | deg | ff_hot | 78.398 | 86.023 | met on the schematic (stretch) |
| Phase margin at vout = 0.8 V with 20 pF on vout (printed) | at least 60 | 63.315 | deg | ff_hot | 63.315 | 73.315 | met on the schematic (stretch) |
| Model THD at 1 Vpp and 10 kHz | at most -70 | -90.587 | dBc | ff_hot_rchigh | -105.24 | -90.587 | met on the schematic |
| Model settling of a rising 0.5 V output step to 0.05% | at most 1000 | 291.75 | ns | ss_hot | 205.65 | 291.75 | met on the schematic |
| Model settling of a falling 0.5 V output step to 0.05% | at most 1000 | 313.33 | ns | ss_hot | 203.78 | 313.33 | met on the schematic |
| Model phase margin of the gain of -2 loop at vout = 0.8 V | at least 60 | 71.1 | deg | ff_hot | 71.1 | 79.839 | met on the schematic |
| Model open-loop DC gain against the open-loop bench | at most 0.1 | 0.0023938 | dB | ss_hot_rclow | 0.00041503 | 0.0023938 | met on the schematic |
| Model unity-gain bandwidth against the open-loop bench | at most 5 | 1.937 | % | ff_hot | 0.064961 | 1.937 | met on the schematic |
| Model phase margin against the loop bench at vout = 0.8 V | at most 2 | 0.55365 | deg | ff_cold | 0.1748 | 0.55365 | met on the schematic |
| Model 0.05% settling against the settle bench, worse edge | at most 20 | 20.19 | % | ff_cold_rchigh | 12.475 | 20.19 | missed on the schematic |
| Model integrated input noise, 10 Hz to 1 MHz, against the noise bench | at most 10 | 0.37835 | % | ff_hot_rchigh | 0.17171 | 0.37835 | met on the schematic |
| Model against transistors on THD at 1 Vpp and 100 kHz | at most 3 | 1.8238 | dB | tt | 1.1916 | 1.8238 | met on the schematic |
| Residual of the output stage's law over the 1 Vpp swing, from its DC run (printed) | at most 0.5 | 0.48853 | nA | ss_hot_rclow | 0.27453 | 0.48853 | met on the schematic (stretch) |
