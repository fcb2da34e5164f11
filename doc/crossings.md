# Crossings

Each bench of the driver was run once at the crossings of the specification's ranges that the
five sign-off corners leave out. The run is `make crossings` of 2026-12-25 on commit 64188bc, signoff 1.6c, with core extracted from the layout, bias and gain_res as schematics.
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
| ugb | MHz | 11.72 | 10.19 | 10.92 | 8.919 | 13.17 | 10.8 |
| phase_margin | deg | 77.12 to 80.65 | 68.28 to 72.42 | 76.18 to 79.38 | 75.7 to 78.64 | 69.13 to 74 | 68.46 to 72.97 |
| settle_rise | ns | 285.6 | 300 | 293.9 | 345.6 | 240.6 | 285.3 |
| settle_fall | ns | 273 | 289.9 | 279.8 | 332.8 | 229.9 | 274.7 |
| thd | dBc | -101.6 | -93.58 | -99.54 | -90.56 | -105.2 | -100.3 |
| wake_up | us | 0.587 | 0.531 | 0.579 | 0.61 | 0.512 | 0.505 |
| model_thd | dB | 0.2731 | 0.07056 | 0.1884 | 0.05007 | 0.2268 | 0.2695 |
| margin_m5 | mV | 616 to 616.1 | 567.4 to 567.6 | 776.2 to 776.3 | 923.5 to 923.8 | 260.2 to 260.3 | 407 to 407.2 |
| margin_m1 | mV | 473 to 473.1 | 182.3 to 182.6 | 331.2 to 331.3 | 181.6 to 181.9 | 473.7 to 473.8 | 324.3 to 324.6 |
| margin_m2 | mV | 448.4 to 461 | 161.7 to 178.7 | 309.3 to 321.9 | 161.7 to 175.6 | 448.4 to 463.7 | 300.3 to 317.6 |
| margin_m6 | mV | 237.7 to 1239 | 216.2 to 1218 | 238.9 to 1240 | 215.5 to 1217 | 238.4 to 1239 | 214.3 to 1216 |
| margin_m7 | mV | 538 to 1534 | 150.1 to 1145 | 539.2 to 1535 | 507.6 to 1503 | 180.8 to 1175 | 148.5 to 1143 |
| margin_m12 | mV | 487.4 | 316.9 | 572.6 | 672 | 133.3 | 229.9 |
| zero_tracking | deg | 0.178 to 3.465 | 0.225 to 4.724 | 0.509 to 2.721 | 0.353 to 2.481 | 0.739 to 4.67 | 0.326 to 4.661 |
| powerdown_current | uA | 7.279e-05 | 0.02625 | 0.000349 | 0.05235 | 4.939e-05 | 0.0009313 |
| noise_corners | uV | 47.59 | 61.5 | 50.22 | 63.14 | 46.3 | 58.63 |
| supply_current_corners | uA | 198.8 | 197.2 | 200.1 | 202 | 192.6 | 196.2 |
| offset_nominal | mV | 0.1789 | 0.2199 | 0.1727 | 0.2324 | 0.1755 | 0.1723 |
| model_own_thd | dBc | -101.8 | -93.65 | -99.72 | -90.61 | -105.4 | -100.6 |
| model_own_settle_rise | ns | 240.9 | 260.7 | 236.8 | 276 | 209.2 | 248.9 |
| model_own_settle_fall | ns | 257.3 | 259 | 255.4 | 299.6 | 206.7 | 245.6 |
| model_own_phase_margin | deg | 78.58 | 69.91 | 77.44 | 76.73 | 71.23 | 70.67 |
| model_gain_agreement | dB | 3.89e-05 | 2.682e-05 | 1.429e-05 | 1.664e-05 | 1.508e-05 | 3.941e-05 |
| model_ugb_agreement | % | 0.01801 | 2.358 | 1.33 | 1.809 | 0.1535 | 1.017 |
| model_pm_agreement | deg | 0.1936 | 0.4186 | 0.2223 | 0.3285 | 0.3409 | 0.3515 |
| model_settle_agreement | % | 15.65 | 13.11 | 19.43 | 20.14 | 13.06 | 12.74 |
| model_noise_agreement | % | 6.585 | 6.398 | 6.571 | 6.219 | 6.684 | 6.386 |
| model_fit_residual | nV | 1.25 | 1.276 | 1.438 | 1.936 | 1.105 | 2.356 |

## Verdict of the run

signoff judged every row over the five sign-off corners and the crossings together:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Peak output error against the ideal -2 transfer, 1 Vpp at 10 kHz, typical | at most 20 | 3.4596 | mV | tt | 3.4596 | 3.4596 | met on the schematic |
| Peak output error against the ideal -2 transfer, 1 Vpp at 10 kHz | at most 20 | 3.8869 | mV | ss_cold_rclow | 3.1644 | 3.8869 | met on the schematic |
| Open-loop DC gain | at least 66 | 72.072 | dB | ff_hot_lv | 72.072 | 79.688 | met on the schematic |
| Open-loop DC gain at typical (stretch) | at least 80 | 77.797 | dB | tt | 77.797 | 77.797 | missed on the schematic (stretch) |
| Unity-gain bandwidth into 10 pF | at least 8 | 8.9188 | MHz | ff_hot_rchigh | 8.9188 | 13.172 | met on the schematic |
| Phase margin of the gain of -2 loop into 10 pF | at least 60 | 68.282 | deg | ff_hot_lv | 68.282 | 81.041 | met on the schematic |
| Settling of a rising 0.5 V output step to 0.05% | at most 1000 | 345.55 | ns | ff_hot_rchigh | 240.59 | 345.55 | met on the schematic |
| Settling of a falling 0.5 V output step to 0.05% | at most 1000 | 332.79 | ns | ff_hot_rchigh | 229.92 | 332.79 | met on the schematic |
| THD at 1 Vpp output and 10 kHz | at most -70 | -90.56 | dBc | ff_hot_rchigh | -105.15 | -90.56 | met on the schematic |
| Input-referred noise from 10 Hz to 1 MHz, resistors included | at most 80 | 54.301 | uV | tt | 54.301 | 54.301 | met on the schematic |
| Supply current at 1.8 V and 27 C, replica and bias input included | at most 400 | 198.09 | uA | tt | 198.09 | 198.09 | met on the schematic |
| Untrimmed input offset, one sigma over 30 fixed-seed samples (stretch) | at most 3 | 0.87763 | mV | tt, sigma of 30 samples | 0.87763 | 0.87763 | met on the schematic (stretch) |
| Time from power-down release until the output stays within 1 mV of its final value | at most 10 | 0.628 | us | ss_hot | 0.505 | 0.628 | met on the schematic |
| Model against transistors on THD at 1 Vpp and 10 kHz | at most 3 | 0.33708 | dB | ss_hot | 0.036663 | 0.33708 | met on the schematic |
| Tail M5, VDS minus VDSAT | at least 50 | 260.23 | mV | ss_cold_rclow | 260.23 | 923.79 | met on the schematic |
| Input device M1, VDS minus VDSAT | at least 50 | 181.6 | mV | ff_hot | 181.6 | 473.82 | met on the schematic |
| Input device M2, VDS minus VDSAT | at least 50 | 161.26 | mV | ff_hot | 161.26 | 463.67 | met on the schematic |
| Second stage M6, VDS minus VDSAT | at least 50 | 214.25 | mV | ss_hot | 214.25 | 1239.9 | met on the schematic |
| Second-stage load M7, VDS minus VDSAT | at least 50 | 147.53 | mV | ss_hot | 147.53 | 1535.3 | met on the schematic |
| Replica source M12, VDS minus VDSAT | at least 50 | 133.28 | mV | ss_cold | 133.28 | 671.99 | met on the schematic |
| Phase of the compensation zero less that of p2 at loop crossover, magnitude, at output levels 0.3, 0.8 and 1.3 V | at most 5 | 4.724 | deg | ff_hot_lv | 0.002 | 4.724 | met on the schematic |
| vdd current of the driver with pd high, bias input fed apart | at most 1 | 0.052348 | uA | ff_hot | 4.9387e-05 | 0.052348 | met on the schematic |
| Zero less p2 phase at loop crossover under mismatch (M10 against Mz, M11 against M6), every sample | at most 5 | 2.866 | deg | tt sample 7 | 0.032 | 2.866 | met on the schematic |
| Phase margin of the gain of -2 loop under mismatch, every sample | at least 60 | 72.181 | deg | tt sample 19 | 72.181 | 77.293 | met on the schematic |
| Peak output error against the ideal -2 transfer under mismatch (Rin and Rf units), every sample | at most 20 | 13.314 | mV | tt sample 3 | 1.9678 | 13.314 | met on the schematic |
| Input-referred noise from 10 Hz to 1 MHz at every corner (printed) | at most 80 | 63.136 | uV | ff_hot_rchigh | 46.295 | 63.136 | met on the schematic (stretch) |
| Supply current at every corner (printed) | at most 400 | 202.04 | uA | ff_hot | 192.62 | 202.04 | met on the schematic (stretch) |
| Systematic input offset without mismatch at every corner (printed) | at least -3, at most 3 | 0.2324 | mV | ff_hot_rchigh | 0.1663 | 0.2324 | met on the schematic (stretch) |
| Model THD at 1 Vpp and 10 kHz | at most -70 | -90.607 | dBc | ff_hot_rchigh | -105.38 | -90.607 | met on the schematic |
| Model settling of a rising 0.5 V output step to 0.05% | at most 1000 | 290.03 | ns | ss_hot | 209.17 | 290.03 | met on the schematic |
| Model settling of a falling 0.5 V output step to 0.05% | at most 1000 | 311.21 | ns | ss_hot | 206.75 | 311.21 | met on the schematic |
| Model phase margin of the gain of -2 loop at vout = 0.8 V | at least 60 | 69.772 | deg | ff_hot | 69.772 | 78.847 | met on the schematic |
| Model open-loop DC gain against the open-loop bench | at most 0.1 | 3.9414e-05 | dB | ss_hot_rclow | 4.835e-07 | 3.9414e-05 | met on the schematic |
| Model unity-gain bandwidth against the open-loop bench | at most 5 | 2.4398 | % | ff_hot | 0.018007 | 2.4398 | met on the schematic |
| Model phase margin against the loop bench at vout = 0.8 V | at most 2 | 0.41857 | deg | ff_hot_lv | 0.19363 | 0.41857 | met on the schematic |
| Model 0.05% settling against the settle bench, worse edge | at most 20 | 20.137 | % | ff_hot_rchigh | 4.7556 | 20.137 | missed on the schematic |
| Model integrated input noise, 10 Hz to 1 MHz, against the noise bench | at most 10 | 6.684 | % | ss_cold_rclow | 6.2158 | 6.684 | met on the schematic |
| Residual of the op-amp DC-transfer fit over the 1 Vpp swing (printed) | at most 3 | 2.3559 | nV | ss_hot_rclow | 1.0918 | 2.3559 | met on the schematic (stretch) |
