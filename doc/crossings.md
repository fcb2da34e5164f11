# Crossings

Each bench of the driver was run once at the crossings of the specification's ranges that the
five sign-off corners leave out. The run is `make crossings` of 2026-12-25 on commit 54b594b, signoff 1.6c, with core extracted from the layout, bias and gain_net as schematics.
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
| function | mV | 3.231 | 3.853 | 3.303 | 3.466 | 3.803 | 3.802 |
| dc_gain | dB | 80.17 | 76.4 | 79.87 | 78.45 | 78.65 | 77.5 |
| ugb | MHz | 12.16 | 10.5 | 11.6 | 9.426 | 13.25 | 10.93 |
| phase_margin | deg | 78.56 to 81.46 | 70.03 to 73.54 | 78.17 to 80.96 | 78.36 to 80.83 | 70.11 to 73.98 | 69.99 to 73.64 |
| settle_rise | ns | 346.5 | 219.8 | 351.4 | 402.5 | 187.5 | 209.9 |
| settle_fall | ns | 345.7 | 218.1 | 350.8 | 401.9 | 185.2 | 218.9 |
| thd | dBc | -102.2 | -100.1 | -101.4 | -97.8 | -105.4 | -101.4 |
| wake_up | us | 0.517 | 0.495 | 0.522 | 0.583 | 0.493 | 0.498 |
| model_thd | dB | 0.06151 | 0.04438 | 0.06544 | 0.05322 | 0.04807 | 0.04867 |
| margin_m5 | mV | 490.1 to 490.2 | 442.8 to 442.9 | 630 to 630.1 | 743.6 to 743.7 | 192.5 to 192.6 | 306.2 to 306.3 |
| margin_m1 | mV | 615.2 to 615.3 | 326.4 to 326.6 | 497.7 to 497.8 | 384 to 384.1 | 555.1 to 555.3 | 441.3 to 441.4 |
| margin_m2 | mV | 585.1 to 597.7 | 298.9 to 316.1 | 470.2 to 482.8 | 357.1 to 371.2 | 524.4 to 539.6 | 410.5 to 427.8 |
| margin_m6 | mV | 237.8 to 1239 | 216 to 1218 | 239 to 1240 | 215.2 to 1217 | 238.5 to 1239 | 214.4 to 1217 |
| margin_m7 | mV | 537.8 to 1534 | 150 to 1145 | 539.2 to 1535 | 507.5 to 1504 | 180.6 to 1175 | 148.3 to 1143 |
| margin_m12 | mV | 422.7 to 422.7 | 250.8 | 516.4 | 605.2 | 70.11 | 155 |
| zero_tracking | deg | 0.737 to 3.732 | 0.162 to 3.999 | 0.087 to 2.923 | 0.472 to 2.828 | 0.744 to 3.558 | 0.536 to 3.498 |
| stress_zero_tracking | deg | 0.2507 to 4.297 | 0.1375 to 4.945 | 0.4403 to 3.399 | 0.07567 to 3.139 | 0.8883 to 4.796 | 0.6019 to 4.442 |
| stress_phase_margin | deg | 77.91 to 81.68 | 69.04 to 73.34 | 77.5 to 81.12 | 77.73 to 80.91 | 68.82 to 73.8 | 68.99 to 73.45 |
| stress_transfer | mV | 3.527 | 4.225 | 3.608 | 3.797 | 4.122 | 4.132 |
| stress_offset | mV | 0.1224 | 0.0897 | 0.1006 | 0.092 | 0.1198 | 0.1125 |
| powerdown_current | uA | 0.0001517 | 0.02637 | 0.0004315 | 0.05248 | 0.0001076 | 0.00104 |
| noise_corners | uV | 45.32 | 58.66 | 46.37 | 58.96 | 45.36 | 57.36 |
| supply_current_corners | uA | 201.1 | 199.5 | 202.3 | 204.4 | 194.7 | 198.5 |
| offset_nominal | mV | 0.2218 | 0.2117 | 0.2032 | 0.2041 | 0.2229 | 0.2203 |
| psrr_10k | dB | 61.42 | 63.41 | 61.72 | 61.6 | 63.06 | 63.06 |
| sample_settle_rise | ns | 372.7 | 420.4 | 377.7 | 408.1 | 359.3 | 416.9 |
| sample_settle_fall | ns | 227.5 | 178.3 | 230.1 | 285.8 | 144.9 | 174.4 |
| load_light | deg | 86.69 | 79.79 | 85.93 | 85.8 | 80.42 | 80.2 |
| load_heavy | deg | 73.34 | 64.28 | 73.19 | 73.25 | 64.25 | 64 |
| model_own_thd | dBc | -102.2 | -100.2 | -101.5 | -97.85 | -105.5 | -101.4 |
| model_own_settle_rise | ns | 334.8 | 268.2 | 338.6 | 383.1 | 222.9 | 263.4 |
| model_own_settle_fall | ns | 342.5 | 263.9 | 346.7 | 394.9 | 215.9 | 259.4 |
| model_own_phase_margin | deg | 79.84 | 71.9 | 79.43 | 79.41 | 72.1 | 71.92 |
| model_gain_agreement | dB | 0.0004309 | 0.002292 | 0.000423 | 0.0008542 | 0.001021 | 0.0005578 |
| model_ugb_agreement | % | 0.2381 | 1.844 | 0.1292 | 0.9881 | 0.6913 | 1.645 |
| model_pm_agreement | deg | 0.1107 | 0.1011 | 0.0743 | 0.05673 | 0.02278 | 0.0791 |
| model_settle_agreement | % | 3.382 | 22.03 | 3.649 | 4.818 | 18.91 | 25.44 |
| model_noise_agreement | % | 0.2818 | 0.1684 | 0.3045 | 0.4021 | 0.1018 | 0.1513 |
| model_fit_residual | nA | 0.3368 | 0.4751 | 0.3297 | 0.3806 | 0.2955 | 0.1719 |

## Verdict of the run

signoff judged every row over the five sign-off corners and the crossings together:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output error against the ideal -2 transfer, 1 Vpp at 10 kHz, typical | at most 20 | 3.4895 | mV | tt | 3.4895 | 3.4895 | met on the schematic |
| Peak output error against the ideal -2 transfer, 1 Vpp at 10 kHz | at most 20 | 3.8531 | mV | ff_hot_lv | 3.2312 | 3.8531 | met on the schematic |
| Open-loop DC gain | at least 66 | 76.403 | dB | ff_hot_lv | 76.403 | 80.167 | met on the schematic |
| Open-loop DC gain at typical (stretch) | at least 80 | 78.889 | dB | tt | 78.889 | 78.889 | missed on the schematic (stretch) |
| Unity-gain bandwidth into 10 pF | at least 8 | 9.4215 | MHz | ss_hot | 9.4215 | 13.497 | met on the schematic |
| Phase margin of the gain of -2 loop into 10 pF | at least 60 | 69.993 | deg | ss_hot_rclow | 69.993 | 81.463 | met on the schematic |
| Settling of a rising 0.5 V output step to 0.05% | at most 1000 | 402.52 | ns | ff_hot_rchigh | 187.48 | 402.52 | met on the schematic |
| Settling of a falling 0.5 V output step to 0.05% | at most 1000 | 401.91 | ns | ff_hot_rchigh | 185.2 | 401.91 | met on the schematic |
| THD at 1 Vpp output and 10 kHz | at most -70 | -97.8 | dBc | ff_hot_rchigh | -105.41 | -97.8 | met on the schematic |
| Input-referred noise from 10 Hz to 1 MHz, resistors included | at most 80 | 51.739 | uV | tt | 51.739 | 51.739 | met on the schematic |
| Supply current at 1.8 V and 27 C, replica and bias input included | at most 400 | 200.36 | uA | tt | 200.36 | 200.36 | met on the schematic |
| Untrimmed input offset, one sigma over 30 fixed-seed samples (stretch) | at most 3 | 0.81967 | mV | tt, sigma of 30 samples | 0.81967 | 0.81967 | met on the schematic (stretch) |
| Time from power-down release until the output stays within 1 mV of its final value | at most 10 | 0.596 | us | ss_hot | 0.473 | 0.596 | met on the schematic |
| Model against transistors on THD at 1 Vpp and 10 kHz | at most 3 | 0.07319 | dB | ss_cold | 0.031457 | 0.07319 | met on the schematic |
| Tail M5, VDS minus VDSAT | at least 50 | 192.49 | mV | ss_cold_rclow | 192.49 | 743.75 | met on the schematic |
| Input device M1, VDS minus VDSAT | at least 50 | 326.42 | mV | ff_hot_lv | 326.42 | 615.3 | met on the schematic |
| Input device M2, VDS minus VDSAT | at least 50 | 298.95 | mV | ff_hot_lv | 298.95 | 597.74 | met on the schematic |
| Second stage M6, VDS minus VDSAT | at least 50 | 214.36 | mV | ss_hot | 214.36 | 1240 | met on the schematic |
| Second-stage load M7, VDS minus VDSAT | at least 50 | 147.34 | mV | ss_hot | 147.34 | 1535.2 | met on the schematic |
| Replica source M12, VDS minus VDSAT | at least 50 | 70.112 | mV | ss_cold | 70.112 | 605.21 | met on the schematic |
| Phase of the compensation zero less that of p2 at loop crossover, magnitude, at output levels 0.3, 0.8 and 1.3 V | at most 5 | 3.999 | deg | ff_hot_lv | 0.042 | 3.999 | met on the schematic |
| Zero less p2 phase at loop crossover with layout stress, magnitude, at output levels 0.3, 0.8 and 1.3 V | at most 5 | 4.9624 | deg | ff_cold | 0.055829 | 4.9624 | met on the schematic |
| Phase margin of the gain of -2 loop with layout stress, at output levels 0.3, 0.8 and 1.3 V | at least 60 | 68.818 | deg | ss_cold_rclow | 68.818 | 81.677 | met on the schematic |
| Peak output error against the ideal -2 transfer with layout stress, 1 Vpp at 10 kHz | at most 20 | 4.2249 | mV | ff_hot_lv | 3.527 | 4.2249 | met on the schematic |
| Systematic input offset with layout stress, without mismatch | at least -1, at most 1 | 0.1263 | mV | ss_cold | 0.0842 | 0.1263 | met on the schematic |
| vdd current of the driver with pd high, bias input fed apart | at most 1 | 0.052485 | uA | ff_hot | 0.00010763 | 0.052485 | met on the schematic |
| Zero less p2 phase at loop crossover under mismatch (M10 against Mz, M11 against M6), every sample | at most 5 | 3.078 | deg | tt sample 25 | 0.002 | 3.078 | met on the schematic |
| Phase margin of the gain of -2 loop under mismatch, every sample | at least 60 | 74.296 | deg | tt sample 12 | 74.296 | 78.87 | met on the schematic |
| Peak output error against the ideal -2 transfer under mismatch (Rin and Rf units), every sample | at most 20 | 8.7358 | mV | tt sample 25 | 3.1353 | 8.7358 | met on the schematic |
| Input-referred noise from 10 Hz to 1 MHz at every corner (printed) | at most 80 | 59.33 | uV | ss_hot | 44.697 | 59.33 | met on the schematic (stretch) |
| Supply current at every corner (printed) | at most 400 | 204.41 | uA | ff_hot | 194.7 | 204.41 | met on the schematic (stretch) |
| Systematic input offset without mismatch at every corner (printed) | at least -3, at most 3 | 0.2286 | mV | ss_cold | 0.1971 | 0.2286 | met on the schematic (stretch) |
| Supply rejection at 10 kHz, referred to the input (printed) | at least 60 | 60.544 | dB | ss_cold | 60.544 | 64.308 | met on the schematic (stretch) |
| Settling to 250 uV of the 10 pF sampling capacitor switched onto vout = 1.3 V from 0.3 V (printed) | at most 1000 | 444.63 | ns | ss_hot | 285.35 | 444.63 | met on the schematic (stretch) |
| Settling to 250 uV of the 10 pF sampling capacitor switched onto vout = 0.3 V from 1.3 V (printed) | at most 1000 | 285.8 | ns | ff_hot_rchigh | 143.15 | 285.8 | met on the schematic (stretch) |
| Phase margin at vout = 0.8 V with 0.5 pF on vout (printed) | at least 60 | 79.794 | deg | ff_hot_lv | 79.794 | 86.695 | met on the schematic (stretch) |
| Phase margin at vout = 0.8 V with 20 pF on vout (printed) | at least 60 | 64 | deg | ss_hot_rclow | 64 | 73.344 | met on the schematic (stretch) |
| Model THD at 1 Vpp and 10 kHz | at most -70 | -97.849 | dBc | ff_hot_rchigh | -105.46 | -97.849 | met on the schematic |
| Model settling of a rising 0.5 V output step to 0.05% | at most 1000 | 383.13 | ns | ff_hot_rchigh | 202.32 | 383.13 | met on the schematic |
| Model settling of a falling 0.5 V output step to 0.05% | at most 1000 | 394.89 | ns | ff_hot_rchigh | 187.86 | 394.89 | met on the schematic |
| Model phase margin of the gain of -2 loop at vout = 0.8 V | at least 60 | 71.898 | deg | ff_hot_lv | 71.898 | 79.841 | met on the schematic |
| Model open-loop DC gain against the open-loop bench | at most 0.1 | 0.0022922 | dB | ff_hot_lv | 0.000423 | 0.0022922 | met on the schematic |
| Model unity-gain bandwidth against the open-loop bench | at most 5 | 1.8442 | % | ff_hot_lv | 0.10029 | 1.8442 | met on the schematic |
| Model phase margin against the loop bench at vout = 0.8 V | at most 2 | 0.11073 | deg | ss_cold_hv | 0.011095 | 0.11073 | met on the schematic |
| Model 0.05% settling against the settle bench, worse edge | at most 20 | 25.439 | % | ss_hot_rclow | 3.3819 | 25.439 | missed on the schematic |
| Model integrated input noise, 10 Hz to 1 MHz, against the noise bench | at most 10 | 0.40214 | % | ff_hot_rchigh | 0.10177 | 0.40214 | met on the schematic |
| Model against transistors on THD at 1 Vpp and 100 kHz | at most 3 | 1.923 | dB | tt | 1.3526 | 1.923 | met on the schematic |
| Residual of the output stage's law over the 1 Vpp swing, from its DC run (printed) | at most 0.5 | 0.47511 | nA | ff_hot_lv | 0.17191 | 0.47511 | met on the schematic (stretch) |
