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
| Reference vref | 0.5 V at every gain code (the op-amp's non-inverting input), see Reference pin |
| Input vin | 0.10 to 0.60 V at gains −1 and −2, centred at 0.35 V; narrower at −4 and −8, see Gain codes |
| Output vout | 0.8 V centre, 0.3 to 1.3 V (1 Vpp); 0.4 to 0.9 V at gain −1 |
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
| vref | input | 0.5 V | gate only, see Reference pin |
| ibias | input | 10 µA into the pin | diode-connected nfet |
| pd | input | CMOS, static | high powers the driver down |
| g1, g0 | input | CMOS, static | gain code: 00, 01, 10, 11 for −1, −2, −4, −8 |
| vout | output | 0.3 to 1.3 V | drives the load and the string |

## Main figures

Typical is tt (1.8 V, 27 °C) and the worst is taken over the five corners, at gain −2 (code 01).
The figures come from the same run as the full table below, the `make signoff` run on commit
1fee7f3. Where a row is read at three output levels, typical is the worst of the three at tt.

| Quantity | Typical | Worst | Corner of worst | Limit |
|---|---|---|---|---|
| THD, 1 Vpp out at 10 kHz | −100.3 dBc | −91.1 dBc | ff_hot | ≤ −70 dBc |
| Settling of a 0.5 V step to 0.05 %, rising / falling | 321 / 324 ns | 323 / 328 ns | ss_hot | ≤ 1000 ns |
| Open-loop DC gain | 77.8 dB | 72.2 dB | ff_hot | ≥ 66 dB |
| Unity-gain bandwidth into 10 pF | 11.0 MHz | 9.51 MHz | ss_hot | ≥ 8 MHz |
| Phase margin of the −2 loop, vout 0.3 to 1.3 V | 70.5° | 64.5° | ff_cold | ≥ 60° |
| Input-referred noise, 10 Hz to 1 MHz | 54.5 µV | 61.3 µV | ff_hot | ≤ 80 µV at tt |
| Supply current, replica and bias input included | 213 µA | 217 µA | ff_hot | ≤ 400 µA at tt |
| Output error against the ideal −2 transfer, 1 Vpp | 3.52 mV | 3.92 mV | ff_cold | ≤ 20 mV |
| Offset, one sigma over 30 mismatch samples | 1.01 mV | | | ≤ 3 mV (stretch) |
| Wake-up from power-down to 1 mV | 0.62 µs | 0.67 µs | ss_hot | ≤ 10 µs |
| Supply current with pd high | 0.0004 µA | 0.052 µA | ff_hot | ≤ 1 µA |
| Peak slew rate of a 1 V output step into 10 pF, rising / falling | 9.4 / 9.5 V/µs | 8.3 / 8.2 V/µs | ss_hot | |
| Supply rejection at 1 kHz / 10 kHz / 100 kHz, referred to the input | 104.4 / 93.7 / 74.0 dB | 93.9 / 89.0 / 70.6 dB | ss_cold | ≥ 80 dB at 10 kHz (own) |
| Sampling capacitor switched onto vout, settling to 250 µV, rising / falling | 433 / 251 ns | 501 / 299 ns | ss_hot | ≤ 1000 ns (own, printed) |
| Phase margin at vout = 0.8 V with 0.5 pF / 20 pF on vout | 75.6° / 62.6° | 73.7° / 59.0° | ff_cold | ≥ 60° (own, printed) |
| Core area (drawn) | 7216.2 µm² | | | |

The slew rates are not a row: they come from the same run's model bench, whose transistor run steps
the whole driver between 0.3 and 1.3 V (benches/model/slew.sp) and reads the steepest point of each
edge. The load-range rows show that the loop keeps 60° from 0.5 to 20 pF at typical and at the slow
corners, but only to about 15 pF at the fast corners (59.0° with 20 pF at ff_cold, 59.3° at ff_hot);
the same bench's 50 pF run, gated by no row, reads 44.2° at ff_cold and 48.3° at tt. These are at
gain −2 only; the other codes have more margin (see Gain codes) but were not run with other loads.
The supply rejection came back to 89 dB or more at 10 kHz once the pair's n-well was back on its
source (it read 60.5 dB with the well on vdd).

## Gain codes

The gain is −2^code with code = 2 g1 + g0. The string of 45 units (74.3 kΩ at tt) is tapped at
1/(1 + G) from vin, and the selected tap joins the op-amp's inverting input through an nfet switch
that carries only the gate's current. The reference stays at 0.5 V at every code, so
vout = vref − G (vin − vref), and the system centres its signal for the code it selects. The input
resistance is the string below the tap, and it moves with the resistor corners (about +14 % at ss,
−15 % at ff). The tail of the op-amp's first stage steps with the code (three, five, five and ten
fingers), so its bandwidth follows the noise gain 1 + G.

| Code | Gain | vin window | vin centre | vout | Input resistance (tt) |
|---|---|---|---|---|---|
| 00 | −1 | 0.10 to 0.60 V | 0.35 V | 0.9 to 0.4 V | 37.1 kΩ |
| 01 | −2 | 0.10 to 0.60 V | 0.35 V | 1.3 to 0.3 V | 24.8 kΩ |
| 10 | −4 | 0.30 to 0.55 V | 0.425 V | 1.3 to 0.3 V | 14.9 kΩ |
| 11 | −8 | 0.40 to 0.525 V | 0.4625 V | 1.3 to 0.3 V | 8.25 kΩ |

The input resistances are the string's segments as the model bench's network run reads them at tt
(8.25, 6.60, 9.91, 12.38 and 37.14 kΩ from vin), in the `make signoff` run on commit 1fee7f3.

Worst figure of each row over the five corners and, for the mismatch row, over 30 samples at tt,
from the `make signoff` run on commit 1fee7f3. Code 01's figures come from the driver's benches
(its transfer error from the source rather than from the pins).

| Row | Limit | Code 00 | Code 01 | Code 10 | Code 11 | Worst corner |
|---|---|---|---|---|---|---|
| Open-loop DC gain at the code's common mode | ≥ 66 dB | 71.1 dB | 72.2 dB | 72.2 dB | 72.7 dB | ff_hot |
| Transfer error, full swing at 10 kHz | ≤ 20 mV | 2.52 mV | 3.92 mV | 3.94 mV | 8.87 mV | ff_hot, ff_cold at 01, ss_hot at 10 |
| Phase margin at three levels of the swing | ≥ 60° | 62.3° | 64.5° | 76.4° | 81.7° | ff_hot at 00, ff_cold at the others |
| Zero less p2 phase at three levels | ≤ 5° | 2.82° | 3.73° | 2.67° | 2.42° | ss_cold at 00, ff_cold at the others |
| Systematic input offset | ±1 mV | 0.81 mV | 0.22 mV | 0.23 mV | −0.67 mV | ff_hot |
| Settling of a 0.5 V step (0.25 V at code 00), worse edge | ≤ 1000 ns | 443 ns | 328 ns | 545 ns | 667 ns | ss_hot |
| THD at the full swing and 10 kHz | ≤ −70 dBc | −97.1 dBc | −91.1 dBc | −86.3 dBc | −81.8 dBc | ff_hot |
| Gain error from a two-point DC run | ±0.5 % | −0.08 % | −0.09 % | −0.14 % | −0.23 % | ff_hot |
| Gain error, worst of 30 mismatch samples | ±0.5 % | −0.14 % | −0.17 % | −0.25 % | −0.35 % | tt |
| Least saturation margin | ≥ 50 mV | 70.1 mV | 70.1 mV | 70.1 mV | 70.1 mV | M12 at ss_cold |
| Input-referred noise, 10 Hz to 1 MHz (printed) | | 90.2 µV | 61.3 µV | 49.8 µV | 38.8 µV | ss_hot at 00, ff_hot at the others |
| Supply current, bias input included (printed) | | 207 µA | 217 µA | 217 µA | 242 µA | ff_hot |

The noise at gain −1 is over the 80 µV that the specification sets at gain −2 and typical, because
the noise gain there is 2 where the signal gain is 1 and the tail runs on three fingers. A gain change
from code 00 to 11, with vin at 0.45 V through 100 Ω and vref at 0.5 V, settles within 668 ns
(ss_hot) and the change back within 421 ns.

With pd high the op-amp's output stage is off while the string and the selected switch stay in
place, so at every code vout follows vin through the whole string (74.3 kΩ into the 10 pF load, a
time constant of about 0.74 µs), and vin's source carries no DC current.

## Reference pin

vref is the gate of the input pair's M2 and carries no DC current, but it sets the output level at
every code: vout = (1 + G) vref − G vin. Its error and its noise therefore reach vout with gain
1 + G, that is 2, 3, 5 and 9 at codes 00 to 11, the same as the op-amp's own input offset and noise.
For example, 1 mV of reference error moves vout by 9 mV at gain −8, and 10 µVrms of reference noise
over 10 Hz to 1 MHz adds 90 µVrms at vout there, against 311 µVrms (8 × 38.8 µV, input-referred)
from the driver itself at ff_hot. A reference for the driver should therefore be held within a
fraction of a millivolt of 0.5 V (the offset row allows the op-amp ±1 mV) and be at least as quiet
as the op-amp's own 28 nV/√Hz white noise. Its source resistance adds its thermal noise in series,
so the testbenches' 1 kΩ contributes 4 nV/√Hz. vref sits at 0.5 V at every code, so a code change
asks nothing of the reference.

## Every row

Each row below is a row of the sign-off configurations (signoff/driver.toml, which includes the
locked limits, and signoff/core.toml). Least, typical and greatest are taken over the five corners,
or over the 30 mismatch samples at typical where the row says so. "Extracted core" rows simulate the
drawn core's extraction with bias and gain_net as schematics. "Model" rows are the error model's own
predictions from its parameters at that corner, and "model and extracted core" rows compare the two.
Printed rows gate nothing.

<!-- rows: generated by scripts/datasheet_table.py; do not edit by hand -->
Figures from the signoff run of signoff/driver.toml on commit 1fee7f3.

| Row | Limit | Unit | Least | Typical | Greatest | Corners | Source | Kind |
|---|---|---|---|---|---|---|---|---|
| Peak output error against the ideal -2 transfer, 1 Vpp at 10 kHz, typical | ≤ 20 | mV | 3.517 | 3.517 | 3.517 | tt | extracted core | binding |
| Peak output error against the ideal -2 transfer, 1 Vpp at 10 kHz | ≤ 20 | mV | 3.227 | 3.517 | 3.92 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Open-loop DC gain | ≥ 66 | dB | 72.23 | 77.79 | 79.44 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Open-loop DC gain at typical (stretch) | ≥ 80 | dB | 77.79 | 77.79 | 77.79 | tt | extracted core | printed |
| Unity-gain bandwidth into 10 pF | ≥ 8 | MHz | 9.505 | 11 | 12.79 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Phase margin of the gain of -2 loop into 10 pF | ≥ 60 | deg | 64.53 | 67.61 | 72.98 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Settling of a rising 0.5 V output step to 0.05% | ≤ 1000 | ns | 271.6 | 320.8 | 322.7 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Settling of a falling 0.5 V output step to 0.05% | ≤ 1000 | ns | 274.6 | 323.5 | 328.3 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| THD at 1 Vpp output and 10 kHz | ≤ -70 | dBc | -103.9 | -100.3 | -91.14 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Input-referred noise from 10 Hz to 1 MHz, resistors included | ≤ 80 | uV | 54.47 | 54.47 | 54.47 | tt | extracted core | binding |
| Supply current at 1.8 V and 27 C, replica and bias input included | ≤ 400 | uA | 212.8 | 212.8 | 212.8 | tt | extracted core | binding |
| Untrimmed input offset, one sigma over 30 fixed-seed samples (stretch) | ≤ 3 | mV | 1.007 | 1.007 | 1.007 | tt | extracted core | 30 mismatch samples, sigma, printed |
| Time from power-down release until the output stays within 1 mV of its final value | ≤ 10 | us | 0.572 | 0.615 | 0.67 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Model against transistors on THD at 1 Vpp and 10 kHz | ≤ 3 | dB | 0.01107 | 0.04772 | 0.07746 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model and extracted core | binding |
| Tail M5, VDS minus VDSAT | ≥ 50 | mV | 260.3 | 584.3 | 924 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Input device M1, VDS minus VDSAT | ≥ 50 | mV | 181.6 | 335.2 | 473.8 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Input device M2, VDS minus VDSAT | ≥ 50 | mV | 161.3 | 312.6 | 461.9 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Second stage M6, VDS minus VDSAT | ≥ 50 | mV | 214.2 | 227.8 | 1240 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Second-stage load M7, VDS minus VDSAT | ≥ 50 | mV | 147.5 | 344.7 | 1535 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Replica source M12, VDS minus VDSAT | ≥ 50 | mV | 70.07 | 333.2 | 605.5 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Phase of the compensation zero less that of p2 at loop crossover, magnitude, at output levels 0.3, 0.8 and 1.3 V | ≤ 5 | deg | 0.13 | 1.459 | 3.733 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Zero less p2 phase at loop crossover with layout stress, magnitude, at output levels 0.3, 0.8 and 1.3 V | ≤ 5 | deg | 0.05641 | 2.05 | 4.618 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Phase margin of the gain of -2 loop with layout stress, at output levels 0.3, 0.8 and 1.3 V | ≥ 60 | deg | 65.05 | 68.1 | 74.03 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Peak output error against the ideal -2 transfer with layout stress, 1 Vpp at 10 kHz | ≤ 20 | mV | 3.44 | 3.73 | 4.173 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Systematic input offset with layout stress, without mismatch | ≥ -1, ≤ 1 | mV | 0.1207 | 0.1265 | 0.1439 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Closed-loop gain from the vin pin against -2, two DC points at the ends of the swing | ≥ -0.5, ≤ 0.5 | % | -0.09393 | -0.04839 | -0.03924 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| vdd current of the driver with pd high, bias input fed apart | ≤ 1 | uA | 8.209e-05 | 0.0004192 | 0.05244 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Zero less p2 phase at loop crossover under mismatch (M10 against Mz, M11 against M6), every sample | ≤ 5 | deg | 0.005 | 1.212 | 2.082 | tt | extracted core | 30 mismatch samples |
| Phase margin of the gain of -2 loop under mismatch, every sample | ≥ 60 | deg | 67.01 | 68.84 | 71.14 | tt | extracted core | 30 mismatch samples |
| Closed-loop gain against -2 under mismatch (string units, switches, op-amp), every sample | ≥ -0.5, ≤ 0.5 | % | -0.1685 | -0.03956 | 0.04679 | tt | extracted core | 30 mismatch samples |
| Peak output error against the ideal -2 transfer under mismatch (string units and the op-amp), every sample | ≤ 20 | mV | 2.673 | 5.127 | 8.999 | tt | extracted core | 30 mismatch samples |
| Input-referred noise from 10 Hz to 1 MHz at every corner (printed) | ≤ 80 | uV | 48.19 | 54.47 | 61.32 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Supply current at every corner (printed) | ≤ 400 | uA | 206.6 | 212.8 | 216.9 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Systematic input offset without mismatch at every corner (printed) | ≥ -3, ≤ 3 | mV | 0.1659 | 0.1701 | 0.219 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Supply rejection at 1 kHz, referred to the input (printed) | ≥ 80 | dB | 93.86 | 104.4 | 115.6 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Supply rejection at 10 kHz, referred to the input | ≥ 80 | dB | 89 | 93.72 | 95.95 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | binding |
| Supply rejection at 100 kHz, referred to the input (printed) | ≥ 60 | dB | 70.64 | 74.04 | 76.07 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Settling to 250 uV of the 10 pF sampling capacitor switched onto vout = 1.3 V from 0.3 V (printed) | ≤ 1000 | ns | 384.4 | 432.5 | 500.6 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Settling to 250 uV of the 10 pF sampling capacitor switched onto vout = 0.3 V from 1.3 V (printed) | ≤ 1000 | ns | 204.8 | 251.1 | 299 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Phase margin at vout = 0.8 V with 0.5 pF on vout (printed) | ≥ 60 | deg | 73.67 | 75.61 | 77.51 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Phase margin at vout = 0.8 V with 20 pF on vout (printed) | ≥ 60 | deg | 58.98 | 62.57 | 65.62 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core | printed |
| Model THD at 1 Vpp and 10 kHz | ≤ -70 | dBc | -104 | -100.3 | -91.12 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model | binding |
| Model settling of a rising 0.5 V output step to 0.05% | ≤ 1000 | ns | 264.7 | 272.8 | 347.1 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model | binding |
| Model settling of a falling 0.5 V output step to 0.05% | ≤ 1000 | ns | 219.4 | 281.5 | 353.5 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model | binding |
| Model phase margin of the gain of -2 loop at vout = 0.8 V | ≥ 60 | deg | 66.56 | 69.21 | 71.49 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model | binding |
| Model open-loop DC gain against the open-loop bench | ≤ 0.1 | dB | 0.0006 | 0.0006165 | 0.001605 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model and extracted core | binding |
| Model unity-gain bandwidth against the open-loop bench | ≤ 5 | % | 0.09296 | 1.08 | 2.024 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model and extracted core | binding |
| Model phase margin against the loop bench at vout = 0.8 V | ≤ 2 | deg | 0.02571 | 0.2228 | 0.4593 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model and extracted core | binding |
| Model 0.05% settling against the settle bench, worse edge | ≤ 20 | % | 6.859 | 14.96 | 20.09 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model and extracted core | binding |
| Model integrated input noise, 10 Hz to 1 MHz, against the noise bench | ≤ 10 | % | 0.2669 | 0.4015 | 0.5873 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model and extracted core | binding |
| Model against transistors on THD at 1 Vpp and 100 kHz | ≤ 3 | dB | 1.204 | 1.807 | 1.807 | ff_hot, tt | model and extracted core | binding |
| Residual of the output stage's law over the 1 Vpp swing, from its DC run (printed) | ≤ 0.5 | nA | 0.2707 | 0.4652 | 0.4652 | ff_cold, ff_hot, ss_cold, ss_hot, tt | model and extracted core | printed |
| Open-loop DC gain of the core alone, vbp from a bench pfet diode, loaded by the gain resistors and 10 pF | ≥ 66 | dB | 72.28 | 77.83 | 79.53 | ff_cold, ff_hot, ss_cold, ss_hot, tt | extracted core alone | binding |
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
commit 497e4ad, before the gain codes, the first-stage changes and the wider string, and have not
been run since. The THD rows of the `make signoff` run on commit 1fee7f3 read −100.3 dBc at tt and
−91.1 dBc at ff_hot at 1 Vpp and 10 kHz, so the sweeps' ff_hot curve and its spot checks describe an
older design. The model and spot-check values are in doc/thd_sweeps.csv.

### Input noise density

The driver's input-referred noise density from .noise, resistors included, at the five corners.

![Input-referred noise density](noise_density.png)

### Wake-up

pd falls at 5 µs and vout settles at 0.8 V from the 0.35 V it follows while powered down.

![Wake-up from power-down](wake_up.png)

### Layout

The drawn core, 84.4 × 85.5 µm (7216.2 µm²), drawn by `make layout-png` from the `make layout` run
on commit 1fee7f3.

![Core layout](core_layout.png)

## Power-down

With pd high the bias cell pulls vbp to vdd, so the pfet current sources stop, and shunts the
ibias pin to vss, while MS in the second stage holds v1 at vss so M6 is off. vout then follows vin
through the string, and the driver draws 0.052 µA at most (ff_hot) from vdd. A bias source that
stays on keeps its 10 µA flowing into the pin, so the chip's bias generator should be gated with pd
too. When pd falls, vout is back within
1 mV of its final value after 0.67 µs at most (ss_hot).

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

Its main parameters at tt and gain −2, from the model bench of the `make signoff` run on commit
1fee7f3:

| Parameter | Value | From |
|---|---|---|
| gm1, go1, first stage | 157 µS, 1.77 µS | loop bench's runs (the pair's own DC run agrees) |
| first stage's delay | 8.2 ns | phase of gm1 at the loop crossover |
| tail current, limit of the pair's tanh | 24.6 µA | the pair alone, v1 held, input swept |
| C1 at v1, C2 at vout | 1.03 pF, 0.42 pF | loop bench's runs at crossover |
| Cc in place (copy) | 2.05 pF (1.96 pF) | v1, vc and vout held, each driven in turn |
| M6's coupling v1 into vout, vout into v1 | 342 fF, 72 fF | as for Cc |
| gm6 and g2 at the operating point | 2.82 mS, 18.9 µS | the second stage's law: v1 driven, vout loaded by the string |
| second stage's law | order 2 in v1 and 9 in vout, 0.47 nA rms | the same runs |
| M7's current with M6 off | 148 µA | M7 alone, vout pinned |
| Rz (Mz in triode) at the operating point | 3.89 kΩ | Mz alone, v1 and vc held |
| vbp line: conductance, capacitance, coupling from vout, gm7 | 105 µS, 4.35 pF, 51 fF, 1.57 mS | two AC runs of the line |
| String segments from vin (5, 4, 6, 7.5, 22.5 units) | 8.25, 6.60, 9.91, 12.38, 37.14 kΩ | gain_net alone, DC sweeps of each port |
| Selected switch's on-resistance | 357 Ω | the same sweeps |
| String's own capacitance, a unit | 18.1 fF | gain_net alone, AC with each port driven |
| Lead capacitors on t11, t10, t01, t00 | 34, 34, 35, 459 fF | the same runs |
| Input capacitance at inn, the pair and the network | 0.61 pF, 35 fF | AC runs of the pair's input and of gain_net |
| op-amp's input noise: white, at 1 Hz, slope | 28.0 nV/√Hz, 2.19 µV/√Hz, f^−0.84 | the op-amp alone in .noise |

In the same run the model agrees with the transistors at the five corners within 0.08 dB on THD at
10 kHz, 1.8 dB at 100 kHz (tt and ff_hot), 0.002 dB on DC gain, 2.0 % on UGB, 0.46° on phase margin
and 0.59 % on integrated noise. Its settling is 6.9 to 20.1 % faster than the transistors' (20.1 % at
ff_cold, over the 20 % bound and on the pending list). At every gain code the per-code model bench
holds the model's own THD, settling and phase margin, and at gain −8 its THD agrees with the
transistors within 0.06 dB (see Gain codes). The README gives the
bounds of these rows and their reasons.
