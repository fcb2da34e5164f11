# lipzerodriver datasheet

lipzerodriver drives the 10 pF sampling capacitor of a SAR ADC on a wearable biosignal chip. It is an
inverting gain of −1, −2, −4 or −8, set by a tapped res_high_po string and two code pins, around a
two-stage Miller op-amp on SKY130, and it holds −70 dBc THD or better at 1 Vpp output. Gain −2
(code 01) is the specification's driver, and the main figures below are at that code. The Miller capacitor's nulling resistor
is an nfet in triode whose gate comes from a replica of the second stage, so the compensation zero
sits on the output pole p2 at every corner and output level. The amplifier core is drawn in Magic
and every figure of the driver below comes from ngspice runs with the extracted core, the bias cell
and the gain network as schematics, unless its source says "model".

## Operating conditions

| Quantity | Value |
|---|---|
| Supply vdd | 1.62 to 1.98 V |
| Temperature | −20 to 85 °C |
| Bias current into ibias | 10 µA |
| Reference vref | (0.8 + 0.35 G)/(1 + G) at gain −G, 0.5 V at code 01 (the op-amp's non-inverting input) |
| Input vin | 0.35 V centre, 0.10 to 0.60 V |
| Output vout | 0.8 V centre, 0.3 to 1.3 V (1 Vpp); 0.55 to 1.05 V at gain −1 |
| Gain | −2^code, code = 2 g1 + g0, from a 45-unit string of 74.3 kΩ tapped at 1/(1 + G) |
| Load | 10 pF |

Sign-off runs five corners: tt at 1.8 V and 27 °C, ss with high resistors and capacitors at 1.62 V,
and ff with low resistors and capacitors at 1.98 V, each of the last two at −20 and at 85 °C.

The testbenches drive vin from an ideal source through 100 Ω with 5 ns edges, take vref through
1 kΩ, and sink 10 µA into ibias.

## Ports

The `driver` subcircuit is in spice/driver.spice, and xschem/driver.sym places it in a schematic
(xschem/driver_tb.sch is a testbench of it that opens and simulates from the project root).

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | also the substrate |
| vin | input | 0.10 to 0.60 V | loads its source with the string below the tap, see Gain codes |
| vref | input | see Gain codes | gate only |
| ibias | input | 10 µA into the pin | diode-connected nfet |
| pd | input | CMOS, static | high powers the driver down |
| g1, g0 | input | CMOS, static | gain code: 00, 01, 10, 11 for −1, −2, −4, −8 |
| vout | output | 0.3 to 1.3 V | drives the load and the string |

## Main figures

Typical is tt (1.8 V, 27 °C) and the worst is taken over the five corners, at gain −2 (code 01).
The figures come from the same run as the full table below, the clean-clone CI run on commit
42c265e. Where a row is read at three output levels, typical is the worst of the three at tt.

| Quantity | Typical | Worst | Corner of worst | Limit |
|---|---|---|---|---|
| THD, 1 Vpp out at 10 kHz | −101.9 dBc | −99.5 dBc | ff_hot | ≤ −70 dBc |
| Settling of a 0.5 V step to 0.05 %, rising / falling | 297 / 296 ns | 400 / 398 ns | ss_hot | ≤ 1000 ns |
| Open-loop DC gain | 78.9 dB | 77.3 dB | ff_hot | ≥ 66 dB |
| Unity-gain bandwidth into 10 pF | 11.2 MHz | 9.42 MHz | ss_hot | ≥ 8 MHz |
| Phase margin of the −2 loop, vout 0.3 to 1.3 V | 74.7° | 70.8° | ff_hot | ≥ 60° |
| Input-referred noise, 10 Hz to 1 MHz | 51.7 µV | 59.3 µV | ss_hot | ≤ 80 µV at tt |
| Supply current, replica and bias input included | 200 µA | 204 µA | ff_hot | ≤ 400 µA at tt |
| Output error against the ideal −2 transfer, 1 Vpp | 3.49 mV | 3.83 mV | ff_hot | ≤ 20 mV |
| Offset, one sigma over 30 mismatch samples | 0.82 mV | | | ≤ 3 mV (stretch) |
| Wake-up from power-down to 1 mV | 0.53 µs | 0.60 µs | ss_hot | ≤ 10 µs |
| Supply current with pd high | 0.0005 µA | 0.052 µA | ff_hot | ≤ 1 µA |
| Peak slew rate of a 1 V output step into 10 pF, rising / falling | 8.7 / 8.9 V/µs | 7.7 / 7.6 V/µs | ss_hot | |
| Supply rejection at 10 kHz, referred to the input | 62.4 dB | 60.5 dB | ss_cold | ≥ 60 dB (own, printed) |
| Sampling capacitor switched onto vout, settling to 250 µV, rising / falling | 315 / 215 ns | 445 / 284 ns | ss_hot | ≤ 1000 ns (own, printed) |
| Phase margin at vout = 0.8 V with 0.5 pF / 20 pF on vout | 83.3° / 69.3° | 80.7° / 64.6° | ff_hot | ≥ 60° (own, printed) |
| Core area (drawn) | 7216.2 µm² | | | |

The slew rates are not a row: they come from the same run's model bench, whose transistor run steps
the whole driver between 0.3 and 1.3 V (benches/model/slew.sp) and reads the steepest point of each
edge. The load-range rows show that the loop keeps 60° from 0.5 to 20 pF; the same bench's 50 pF run,
gated by no row, reads 48.9° at ff_cold and 54.2° at tt. The supply rejection was above 90 dB before
the pair's n-well moved to vdd for gain −8; vdd now reaches the input through the pair's bodies.

## Gain codes

The gain is −2^code with code = 2 g1 + g0. The string of 45 units (74.3 kΩ at tt) is tapped at
1/(1 + G) from vin, and the selected tap joins the op-amp's inverting input through an nfet switch
that carries only the gate's current. The reference must follow the code so that the input stays
centred at 0.35 V and the output at 0.8 V. The input resistance is the string below the tap, and it
moves with the resistor corners (about +14 % at ss, −15 % at ff).

| Code | Gain | vref | vin for the full swing | Input resistance (tt) | vout |
|---|---|---|---|---|---|
| 00 | −1 | 0.575 V | 0.10 to 0.60 V | 37.2 kΩ | 0.55 to 1.05 V |
| 01 | −2 | 0.500 V | 0.10 to 0.60 V | 24.8 kΩ | 0.3 to 1.3 V |
| 10 | −4 | 0.440 V | 0.225 to 0.475 V | 14.9 kΩ | 0.3 to 1.3 V |
| 11 | −8 | 0.400 V | 0.2875 to 0.4125 V | 8.26 kΩ | 0.3 to 1.3 V |

Worst figure of each row over the five corners and, for the mismatch row, over 30 samples at tt,
from the clean-clone CI run on commit 42c265e. Rows marked missed are listed in the README's open items.

| Row | Limit | Code 00 | Code 01 | Code 10 | Code 11 | Worst corner |
|---|---|---|---|---|---|---|
| Open-loop DC gain at the code's common mode | ≥ 66 dB | 77.7 dB | 77.3 dB | 76.9 dB | 76.4 dB | ff_hot |
| Transfer error from the pins, full swing at 10 kHz | ≤ 20 mV | 1.50 mV | 3.10 mV | 4.54 mV | 7.61 mV | ss_hot |
| Phase margin at three levels of the swing | ≥ 60° | 63.4° | 70.8° | 81.5° | 87.4° | ff_hot |
| Settling of a 0.5 V step (0.25 V at code 00), worse edge | ≤ 1000 ns | 295 ns | 399 ns | 686 ns | 1214 ns, missed | ss_hot |
| THD at the full swing and 10 kHz | ≤ −70 dBc | −121.0 dBc | −99.4 dBc | −93.2 dBc | −87.0 dBc | ss_hot at 00, ff_hot at the others |
| Gain error from a two-point DC run | ±0.5 % | −0.04 % | −0.05 % | −0.08 % | −0.15 % | ff_hot |
| Gain error, worst of 30 mismatch samples | ±0.5 % | −0.32 % | 0.26 % | −0.36 % | −0.55 %, missed | tt |
| Least saturation margin | ≥ 50 mV | 70.1 mV | 70.1 mV | 70.1 mV | 70.1 mV | M12 at ss_cold |
| Input-referred noise, 10 Hz to 1 MHz (printed) | | 80.9 µV | 59.3 µV | 47.4 µV | 41.0 µV | ss_hot |

A gain change from code 00 to 11, with vin at 0.4125 V and vref stepping with the code, settles
within 1241 ns (ss_hot) and the change back within 250 ns.

With pd high the op-amp's output stage is off while the string and the selected switch stay in
place, so at every code vout follows vin through the whole string (74.3 kΩ into the 10 pF load, a
time constant of about 0.74 µs), and vin's source carries no DC current.

## Every row

Each row below is a row of the sign-off configurations (signoff/driver.toml, which includes the
locked limits, and signoff/core.toml). Least, typical and greatest are taken over the five corners,
or over the 30 mismatch samples at typical where the row says so. "Extracted core" rows simulate the
drawn core's extraction with bias and gain_net as schematics. "Model" rows are the error model's own
predictions from its parameters at that corner, and "model and extracted core" rows compare the two.
Printed rows gate nothing.

<!-- rows: generated by scripts/datasheet_table.py; do not edit by hand -->
Figures from the clean-clone CI run (signoff run of signoff/driver.toml) on commit 42c265e.

| Row | Limit | Unit | Least | Typical | Greatest | Corners | Source | Kind |
|---|---|---|---|---|---|---|---|---|
| Peak output error against the ideal -2 transfer, 1 Vpp at 10 kHz, typical | ≤ 20 | mV | 3.489 | 3.489 | 3.489 | tt | extracted core | binding |
| Peak output error against the ideal -2 transfer, 1 Vpp at 10 kHz | ≤ 20 | mV | 3.285 | 3.489 | 3.829 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Open-loop DC gain | ≥ 66 | dB | 77.34 | 78.89 | 79.71 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Open-loop DC gain at typical (stretch) | ≥ 80 | dB | 78.89 | 78.89 | 78.89 | tt | extracted core | printed |
| Unity-gain bandwidth into 10 pF | ≥ 8 | MHz | 9.421 | 11.21 | 13.5 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Phase margin of the gain of -2 loop into 10 pF | ≥ 60 | deg | 70.79 | 74.73 | 80.77 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Settling of a rising 0.5 V output step to 0.05% | ≤ 1000 | ns | 207.5 | 297.4 | 399.6 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Settling of a falling 0.5 V output step to 0.05% | ≤ 1000 | ns | 200.5 | 295.8 | 397.8 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| THD at 1 Vpp output and 10 kHz | ≤ -70 | dBc | -104.2 | -101.9 | -99.5 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Input-referred noise from 10 Hz to 1 MHz, resistors included | ≤ 80 | uV | 51.74 | 51.74 | 51.74 | tt | extracted core | binding |
| Supply current at 1.8 V and 27 C, replica and bias input included | ≤ 400 | uA | 200.4 | 200.4 | 200.4 | tt | extracted core | binding |
| Untrimmed input offset, one sigma over 30 fixed-seed samples (stretch) | ≤ 3 | mV | 0.8197 | 0.8197 | 0.8197 | tt | extracted core | 30 mismatch samples, sigma, printed |
| Time from power-down release until the output stays within 1 mV of its final value | ≤ 10 | us | 0.473 | 0.532 | 0.596 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Model against transistors on THD at 1 Vpp and 10 kHz | ≤ 3 | dB | 0.03146 | 0.05496 | 0.07319 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model and extracted core | binding |
| Tail M5, VDS minus VDSAT | ≥ 50 | mV | 192.5 | 460.4 | 743.7 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Input device M1, VDS minus VDSAT | ≥ 50 | mV | 384 | 476.8 | 555.3 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Input device M2, VDS minus VDSAT | ≥ 50 | mV | 356.7 | 448.2 | 537.9 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Second stage M6, VDS minus VDSAT | ≥ 50 | mV | 214.4 | 227.9 | 1240 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Second-stage load M7, VDS minus VDSAT | ≥ 50 | mV | 147.3 | 344.6 | 1535 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Replica source M12, VDS minus VDSAT | ≥ 50 | mV | 70.11 | 333.2 | 605.2 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Phase of the compensation zero less that of p2 at loop crossover, magnitude, at output levels 0.3, 0.8 and 1.3 V | ≤ 5 | deg | 0.042 | 1.855 | 3.697 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Zero less p2 phase at loop crossover with layout stress, magnitude, at output levels 0.3, 0.8 and 1.3 V | ≤ 5 | deg | 0.05583 | 2.129 | 4.962 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Phase margin of the gain of -2 loop with layout stress, at output levels 0.3, 0.8 and 1.3 V | ≥ 60 | deg | 69.51 | 73.93 | 80.95 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Peak output error against the ideal -2 transfer with layout stress, 1 Vpp at 10 kHz | ≤ 20 | mV | 3.588 | 3.804 | 4.175 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Systematic input offset with layout stress, without mismatch | ≥ -1, ≤ 1 | mV | 0.0842 | 0.1059 | 0.1263 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| vdd current of the driver with pd high, bias input fed apart | ≤ 1 | uA | 0.0001076 | 0.0004507 | 0.05248 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Zero less p2 phase at loop crossover under mismatch (M10 against Mz, M11 against M6), every sample | ≤ 5 | deg | 0.002 | 1.218 | 3.078 | tt | extracted core | 30 mismatch samples |
| Phase margin of the gain of -2 loop under mismatch, every sample | ≥ 60 | deg | 74.3 | 76.18 | 78.87 | tt | extracted core | 30 mismatch samples |
| Peak output error against the ideal -2 transfer under mismatch (string units and the op-amp), every sample | ≤ 20 | mV | 3.135 | 4.822 | 8.736 | tt | extracted core | 30 mismatch samples |
| Input-referred noise from 10 Hz to 1 MHz at every corner (printed) | ≤ 80 | uV | 44.7 | 51.74 | 59.33 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Supply current at every corner (printed) | ≤ 400 | uA | 194.7 | 200.4 | 204.4 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Systematic input offset without mismatch at every corner (printed) | ≥ -3, ≤ 3 | mV | 0.1971 | 0.2103 | 0.2286 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Supply rejection at 10 kHz, referred to the input (printed) | ≥ 60 | dB | 60.54 | 62.36 | 64.31 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Settling to 250 uV of the 10 pF sampling capacitor switched onto vout = 1.3 V from 0.3 V (printed) | ≤ 1000 | ns | 285.4 | 314.8 | 444.6 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Settling to 250 uV of the 10 pF sampling capacitor switched onto vout = 0.3 V from 1.3 V (printed) | ≤ 1000 | ns | 143.2 | 215.3 | 283.8 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Phase margin at vout = 0.8 V with 0.5 pF on vout (printed) | ≥ 60 | deg | 80.65 | 83.33 | 85.63 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Phase margin at vout = 0.8 V with 20 pF on vout (printed) | ≥ 60 | deg | 64.63 | 69.29 | 72.96 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Model THD at 1 Vpp and 10 kHz | ≤ -70 | dBc | -104.3 | -101.9 | -99.53 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model | binding |
| Model settling of a rising 0.5 V output step to 0.05% | ≤ 1000 | ns | 202.3 | 267.2 | 376.9 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model | binding |
| Model settling of a falling 0.5 V output step to 0.05% | ≤ 1000 | ns | 187.9 | 283.6 | 390.1 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model | binding |
| Model phase margin of the gain of -2 loop at vout = 0.8 V | ≥ 60 | deg | 72.44 | 76.18 | 79.17 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model | binding |
| Model open-loop DC gain against the open-loop bench | ≤ 0.1 | dB | 0.0006188 | 0.0006188 | 0.001635 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model and extracted core | binding |
| Model unity-gain bandwidth against the open-loop bench | ≤ 5 | % | 0.1003 | 0.8681 | 1.51 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model and extracted core | binding |
| Model phase margin against the loop bench at vout = 0.8 V | ≤ 2 | deg | 0.0111 | 0.0111 | 0.07214 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model and extracted core | binding |
| Model 0.05% settling against the settle bench, worse edge | ≤ 20 | % | 4.395 | 10.16 | 10.16 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model and extracted core | binding |
| Model integrated input noise, 10 Hz to 1 MHz, against the noise bench | ≤ 10 | % | 0.1239 | 0.234 | 0.3921 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model and extracted core | binding |
| Model against transistors on THD at 1 Vpp and 100 kHz | ≤ 3 | dB | 1.353 | 1.923 | 1.923 | ff_hot, tt | model and extracted core | binding |
| Residual of the output stage's law over the 1 Vpp swing, from its DC run (printed) | ≤ 0.5 | nA | 0.2754 | 0.4643 | 0.4643 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model and extracted core | printed |
| Open-loop DC gain of the core alone, vbp from a bench pfet diode, loaded by the gain resistors and 10 pF | ≥ 66 | dB | 77.37 | 78.93 | 79.81 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core alone | binding |
<!-- end of generated rows -->

## Plots

Each plot names the run that made it in its title. The loop gain, step response, noise density and
wake-up are drawn by scripts/datasheet_plots.py (`make datasheet-plots`), the THD sweeps by
scripts/thd_sweeps.py and the resistor sweep by scripts/resistor_sweep.py (`make sweeps`), and the
layout by scripts/layout_png.py (`make layout-png`).

### Loop gain

The loop gain of the −2 loop at vout = 0.8 V, from the loop bench's voltage and current injections
at the op-amp output, at typical and at the two hot corners.

![Loop gain and phase at three corners](loop_gain.png)

### Step response

The settle bench's 0.5 V output steps at tt and at the slowest corner. The legend gives the 0.05 %
settling time, the worse of the two steps of each edge.

![Step response on both edges](step_response.png)

### THD against amplitude and frequency

The error model's THD at tt and ff_hot, with the transistor spot checks as markers.

![THD against amplitude and frequency](thd_sweeps.png)

| Spot check | tt, transistors | tt, model | ff_hot, transistors | ff_hot, model |
|---|---|---|---|---|
| 0.2 Vpp, 10 kHz | −120.6 dBc | −120.8 dBc | −109.0 dBc | −109.1 dBc |
| 1.0 Vpp, 10 kHz | −100.3 dBc | −100.3 dBc | −91.1 dBc | −91.1 dBc |
| 1.2 Vpp, 10 kHz | −94.7 dBc | −94.7 dBc | −86.5 dBc | −86.4 dBc |
| 1.0 Vpp, 1 kHz | −101.0 dBc | −100.9 dBc | −91.3 dBc | −91.2 dBc |
| 1.0 Vpp, 100 kHz | −86.0 dBc | −87.9 dBc | −82.5 dBc | −83.7 dBc |

Every spot check is within 3 dB of the model, the closest call being 1.8 dB at 100 kHz and tt, where
the model reads low. The sweeps come from `make sweeps` on the parameters of the `make signoff` run on
commit 497e4ad, before the gain codes and the first-stage changes, and have not been run since (the
THD rows of the CI run on 42c265e read −101.9 dBc at tt and −99.5 dBc at ff_hot at 1 Vpp and
10 kHz). The model and spot-check values are in doc/thd_sweeps.csv.

### Input noise density

The driver's input-referred noise density from .noise, resistors included, at the five corners.

![Input-referred noise density](noise_density.png)

### Wake-up

pd falls at 5 µs and vout settles at 0.8 V from the 0.35 V it follows while powered down.

![Wake-up from power-down](wake_up.png)

### Layout

The drawn core, 84.4 × 85.5 µm (7216.2 µm²), drawn by `make layout-png` from the `make layout` run
on commit 838b298, the last commit that changed the layout scripts.

![Core layout](core_layout.png)

## Power-down

With pd high the bias cell pulls vbp to vdd, so the pfet current sources stop, and shunts the
ibias pin to vss, while MS in the second stage holds v1 at vss so M6 is off. vout then follows vin
through the string, and the driver draws 0.052 µA at most (ff_hot) from vdd. A bias source that
stays on keeps its 10 µA flowing into the pin, so the chip's bias generator should be gated with pd
too. When pd falls, vout is back within
1 mV of its final value after 0.60 µs at most (ss_hot).

## Gain resistors' voltage coefficient

The kit's res_high_po model has its voltage coefficient commented out, so every transistor-level THD
figure here holds no distortion from the resistors. The error model carries the coefficients as
parameters, zero in sign-off. scripts/resistor_sweep.py sweeps each coefficient at 1 Vpp and
10 kHz at tt and ff_hot, from the parameters of the run named on the plot. The committed sweep was
made on commit 497e4ad, before the gain codes, when the network was one 24.8 kΩ input unit and two
feedback units, with R = R0 (1 + res_vc1 V + res_vc2 V²) for each unit and V the voltage from the
unit's signal end to inn; it has not been run on the string.

![Model THD against the resistors' voltage coefficients](resistor_coefficient.png)

The first-order coefficient brings the THD to −70 dBc at 1.24 × 10⁻³ /V at tt and 1.17 × 10⁻³ /V at
ff_hot. Rin and each Rf unit carry the same voltage with opposite sign, so a first-order
coefficient changes the gain ratio over the cycle and makes even harmonics. The second-order
coefficient cancels between the equal units, and even 0.1 /V² leaves the THD at −89.7 dBc at tt and
−85.3 dBc at ff_hot. A res_high_po with a first-order coefficient above about 1 × 10⁻³ /V would
therefore take the driver out of its THD limit, and the figures on transistors here cannot show it.

## Error model

The error model (lipzero/model/) reproduces the driver's THD, settling, loop gain and noise from
laws that the sign-off's `model` bench measures at each corner, block by block, on the extracted
core. Each run leaves its parameters in build/signoff/driver/spec/model/CORNER/parameters.json, and
the model can then answer questions that are too long for transistors, for example:

    from lipzero import model
    params = model.load_parameters("build/signoff/driver/spec/model/tt/parameters.json")
    model.thd_dbc(params, amplitude_vpp=0.8, frequency_hz=20e3)
    model.settling(params)          # 0.05 % settling of the settle bench's steps, in ns
    model.phase_margin(params)      # degrees and crossover in Hz

Its main parameters at tt and gain −2, from the model bench of the clean-clone CI run on commit
42c265e:

| Parameter | Value | From |
|---|---|---|
| gm1, go1, first stage | 159 µS, 1.57 µS | loop bench's runs (the pair's own DC run agrees) |
| first stage's delay | 7.8 ns | phase of gm1 at the loop crossover |
| tail current, limit of the pair's tanh | 22.1 µA | the pair alone, v1 held, input swept |
| C1 at v1, C2 at vout | 1.02 pF, 0.40 pF | loop bench's runs at crossover |
| Cc in place (copy) | 2.05 pF (1.96 pF) | v1, vc and vout held, each driven in turn |
| M6's coupling v1 into vout, vout into v1 | 342 fF, 72 fF | as for Cc |
| gm6 and g2 at the operating point | 2.82 mS, 18.9 µS | the second stage's law: v1 driven, vout loaded by the string |
| second stage's law | order 2 in v1 and 9 in vout, 0.46 nA rms | the same runs |
| M7's current with M6 off | 149 µA | M7 alone, vout pinned |
| Rz (Mz in triode) at the operating point | 3.89 kΩ | Mz alone, v1 and vc held |
| vbp line: conductance, capacitance, coupling from vout, gm7 | 105 µS, 4.13 pF, 50 fF, 1.57 mS | two AC runs of the line |
| String segments from vin (5, 4, 6, 7.5, 22.5 units) | 8.26, 6.61, 9.91, 12.38, 37.15 kΩ | gain_net alone, DC sweeps of each port |
| Selected switch's on-resistance | 357 Ω | the same sweeps |
| Lead capacitors on t11, t10, t01, t00 | 34, 34, 33, 573 fF | gain_net alone, AC with each port driven |
| Input capacitance at inn, the pair and the network | 0.76 pF, 35 fF | AC runs of the pair's input and of gain_net |
| op-amp's input noise: white, at 1 Hz, slope | 26.4 nV/√Hz, 2.00 µV/√Hz, f^−0.84 | the op-amp alone in .noise |

In the same run the model agrees with the transistors at the five corners within 0.07 dB on THD at
10 kHz, 1.9 dB at 100 kHz (tt and ff_hot), 0.002 dB on DC gain, 1.5 % on UGB, 0.07° on phase margin,
10.2 % on settling (the model is the faster) and 0.39 % on integrated noise. At every gain code the
per-code model bench holds the model's own THD, settling and phase margin, and at gain −8 its THD
agrees with the transistors within 0.10 dB (see Gain codes). The README gives the
bounds of these rows and their reasons.
