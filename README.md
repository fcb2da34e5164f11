# lipzerodriver

lipzerodriver is a SAR ADC driver for a wearable biosignal chip, designed at transistor level on SKY130.
An inverting gain of −2 around a two-stage Miller op-amp drives the converter's 10 pF sampling capacitor
at 1 Vpp, from 1.62 to 1.98 V and −20 to 85 °C. The op-amp's Miller capacitor is nulled by an nfet in
triode whose gate comes from a replica of the second stage, so the compensation zero follows the output
pole p2 across process, supply, temperature and output level.

![Block diagram](doc/block_diagram.png)

The signal enters at 0.35 V ± 0.25 V through Rin, and the op-amp's non-inverting input sits at the
0.5 V reference, so vout = vref − 2 (vin − vref) swings 0.3 to 1.3 V around 0.8 V while the low-VT
input pair stays at a fixed common mode. The replica (M12, M10, M11) puts Mz's gate one VGS of M10 above
v1, so Rz = 1/(µCox (W/L)z VOV10) and Rz·gm6 depend on sizes and currents alone.

## Results

First cut, every block as transistors, judged on the schematic with estimated wire loads. Figures are
from the clean-clone CI run (`bash .ci/run`) of 2026-12-25 on commit 8e836e0, signoff 1.6c, at the five
corners of the specification; the worst corner is named. Its verdict was **SIGNOFF OPEN**: every
binding row is met except the model's, which is not built yet, and the 80 dB stretch row is missed.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Output error against −2 transfer, 1 Vpp, 10 kHz (typical) | ≤ 20 mV | 3.26 mV | tt | met |
| Output error against −2 transfer, 1 Vpp, 10 kHz | ≤ 20 mV | 5.18 mV | ff_hot | met |
| Open-loop DC gain | ≥ 66 dB | 67.9 dB | ff_hot | met |
| Open-loop DC gain at typical (stretch) | ≥ 80 dB | 74.5 dB | tt | missed, stretch |
| Unity-gain bandwidth into 10 pF | ≥ 8 MHz | 10.6 MHz | ss_hot | met |
| Phase margin, gain of −2 loop, vout 0.3 / 0.8 / 1.3 V | ≥ 60° | 72.2° | ff_cold | met |
| Settling of a rising 0.5 V step to 0.05 % | ≤ 1000 ns | 283 ns | ss_hot | met |
| Settling of a falling 0.5 V step to 0.05 % | ≤ 1000 ns | 297 ns | ss_hot | met |
| THD at 1 Vpp, 10 kHz | ≤ −70 dBc | −84.0 dBc | ff_hot | met |
| Input-referred noise, 10 Hz to 1 MHz (typical) | ≤ 80 µV | 56.8 µV | tt | met |
| Supply current at 1.8 V, 27 °C | ≤ 400 µA | 203 µA | tt | met |
| Offset sigma, 30 seeded samples (stretch) | ≤ 3 mV | 0.69 mV | tt | met, stretch |
| Wake-up from power-down to 1 mV | ≤ 10 µs | 0.31 µs | ss_hot | met |
| Model against transistors on THD | ≤ 3 dB | none | | not built |
| Zero less p2 phase at loop crossover (own row) | ≤ 5° | 4.15° | ff_cold | met |
| Saturation margins of M5, M1, M2, M6, M7, M12 (own rows) | ≥ 50 mV | 78.9 mV (M12) | ss_cold | met |

The noise, supply current and systematic offset are also printed at every corner (rows of our own that
gate nothing): noise 50.7 to 63.3 µV, supply 197 to 207 µA, offset 0.54 to 1.09 mV.

The kit's res_high_po model has its voltage coefficient commented out, so the simulated THD holds no
distortion from the gain resistors. The resistors do make thermal noise in .noise: one unit alone
gave 20.29 nV/√Hz, its 4kTR value (see doc/design_notes.md), so the noise row includes them.

## Ports

The `driver` subcircuit (spice/driver.spice) takes its ports in this order.

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | substrate too |
| vin | input | 0.10 to 0.60 V | loads its source with Rin, 25 kΩ |
| vref | input | 0.5 V | gate only |
| ibias | input | 10 µA into the pin | into a diode-connected nfet |
| pd | input | CMOS, static | high powers down; vout then follows vin |
| vout | output | 0.3 to 1.3 V | drives 10 pF and Rf |

## Building and testing

The project needs these tools, which are on this machine and come from no registry: `signoff` (the
project's sign-off command), ngspice, xschem and the SKY130 kit at `$PDK_ROOT`. Python packages are
installed into `build/venv` from requirements.txt. Only **SIGNOFF PASS**, the last line of
`signoff run`, is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

    make          # netlists, signoff run signoff/driver.toml, the table of results and the pending list
    make test     # netlists, pytest, the whole sign-off, a check that every bench ran at every corner,
                  # the table and the pending list

`.ci/run` calls `make test`. The CI run above took 58 s on this machine with 8 cores.

Other targets: `make mutants` breaks the measurement code one way at a time and checks that pytest
fails each time (all 21 breaks were caught on 2026-12-25); `make thd-floor` runs the THD bench's
settings on a linear stand-in (−209.7 dBc); `make diagram` redraws the block diagram.

## Contents

| Folder | What it holds |
|---|---|
| xschem/ | leaf cells `bias`, `pair`, `stage2`, `comp`, `gain_res` (draw.py typed out the first three) |
| spice/ | hand-written levels `core`, `ota`, `driver` |
| benches/ | ngspice decks, one a bench |
| lipzero/ | measurements: THD, settling, wake-up, loop gain and phase margin, zero against p2 |
| signoff/ | the locked limits, the configuration with our own rows and the planted fault, and `pending` |
| scripts/ | shadow-device writer for the benches, corner check, block diagram |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review table and design notes |

## Open items

`signoff/pending` lists what is not built yet, and CI prints it with every run: the drawn and extracted
core, the error model with its bench and THD sweeps, the datasheet, the planted circuit fault that must
move a model figure, the planted layout fault, and the runs at the specification's crossings outside CI.
The open-loop gain at typical is 74.5 dB against the 80 dB stretch row; the pair's low-VT devices limit
the first stage to about 36 dB (see doc/design_notes.md).
