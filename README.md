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

Every row runs on the drawn amplifier core, extracted from its layout by signoff (Magic, wiring
capacitance), with the bias cell and the gain resistors as schematics. Figures are from the
clean-clone CI run (`bash .ci/run`) of 2026-12-25 on commit 1f8f2d7, signoff 1.6c, at the five
corners of the specification; the worst corner is named. `signoff/core.toml` ended in **SIGNOFF PASS**
and `signoff/driver.toml` in **SIGNOFF OPEN**: every binding row is met, and the only failing row is the
model's, which is not built yet. The 80 dB stretch row is missed.

| Row | Limit | Worst | Corner | Netlist | Status |
|---|---|---|---|---|---|
| Output error against −2 transfer, 1 Vpp, 10 kHz (typical) | ≤ 20 mV | 3.46 mV | tt | extracted core | met |
| Output error against −2 transfer, 1 Vpp, 10 kHz | ≤ 20 mV | 3.83 mV | ff_cold | extracted core | met |
| Open-loop DC gain | ≥ 66 dB | 72.3 dB | ff_hot | extracted core | met |
| Open-loop DC gain at typical (stretch) | ≥ 80 dB | 77.8 dB | tt | extracted core | missed, stretch |
| Unity-gain bandwidth into 10 pF | ≥ 8 MHz | 9.42 MHz | ss_hot | extracted core | met |
| Phase margin, gain of −2 loop, vout 0.3 / 0.8 / 1.3 V | ≥ 60° | 68.4° | ff_hot | extracted core | met |
| Settling of a rising 0.5 V step to 0.05 % | ≤ 1000 ns | 343 ns | ss_hot | extracted core | met |
| Settling of a falling 0.5 V step to 0.05 % | ≤ 1000 ns | 331 ns | ss_hot | extracted core | met |
| THD at 1 Vpp, 10 kHz | ≤ −70 dBc | −91.1 dBc | ff_hot | whole driver, extracted core | met |
| Input-referred noise, 10 Hz to 1 MHz (typical) | ≤ 80 µV | 54.3 µV | tt | extracted core | met |
| Supply current at 1.8 V, 27 °C | ≤ 400 µA | 198 µA | tt | extracted core | met |
| Offset sigma, 30 seeded samples (stretch) | ≤ 3 mV | 0.88 mV | tt | extracted core | met, stretch |
| Wake-up from power-down to 1 mV | ≤ 10 µs | 0.63 µs | ss_hot | extracted core | met |
| Model against transistors on THD | ≤ 3 dB | none | | | not built |
| Zero less p2 phase at loop crossover (own row) | ≤ 5° | 4.07° | ff_hot | extracted core | met |
| Saturation margins of M5, M1, M2, M6, M7, M12 (own rows) | ≥ 50 mV | 133 mV (M12) | ss_cold | extracted core | met |
| vdd current with pd high (own row) | ≤ 1 µA | 0.052 µA | ff_hot | extracted core | met |
| Zero less p2 phase, 30 mismatch samples (own row) | ≤ 5° | 2.87° | tt | extracted core | met |
| Phase margin, 30 mismatch samples (own row) | ≥ 60° | 72.2° | tt | extracted core | met |
| Output error against −2 transfer, 30 mismatch samples (own row) | ≤ 20 mV | 13.3 mV | tt | extracted core | met |
| Core alone, open-loop DC gain (`signoff/core.toml`) | ≥ 66 dB | 72.3 dB | ff_hot | extracted core | met |

signoff's own table labels the driver's figures "on the schematic", because bias and gain_res are
still schematics. Its note names those two as the cells simulated from SPICE netlists, and
`make corners` confirms that every run of every bench holds the extracted core. The noise, supply
current and systematic offset are also printed at every corner (rows of our own that gate nothing):
noise 47.9 to 61.2 µV, supply 193 to 202 µA, offset 0.17 to 0.22 mV.

The same rows were run once at six crossings of the specification's ranges outside CI
(`make crossings`, see doc/crossings.md): slow and cold at 1.98 V, fast and hot at 1.62 V, and fast
transistors with high passives or slow ones with low passives at both ends of the temperature range.
Every row was met there too. The closest is the zero-tracking error, 4.72° at ff_hot_lv.

The kit's res_high_po model has its voltage coefficient commented out, so the simulated THD holds no
distortion from the gain resistors. The resistors do make thermal noise in .noise: one unit alone
gave 20.29 nV/√Hz, its 4kTR value (see doc/design_notes.md), so the noise row includes them.

### Mismatch

The mismatch rows sample the kit's own statistical terms with 30 fixed seeds at typical. We read the
model files under `libs.tech/combined/continuous` to see which devices used here carry them. Every
transistor type (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt) has a threshold term that scales
as 1/√(WL). res_high_po has a body term that scales as 1/√(WL) and a head term that scales as 1/√W.
cap_mim_m3_1 has an area term. All of them are active in the samples. Devices that ngspice copies
with `m` share one draw, so the drawn core's fingers, which the extraction lists one by one, each get
their own.

### Layout

![Core layout](doc/core_layout.png)

The core (pair, stage2 and comp) is drawn by `layout/core.tcl`, which sources one script for the pair
and one each for stage2 and comp, and places the kit's device generators with the wires painted
between them. It measures 125.7 × 67.2 µm (8448 µm²). The input pair is a common-centroid quad
(A B B A over B A A B) in its own n-well on tail, with end dummies whose terminals are all on tail.
The mirror is interdigitated under it with dummies on vss. M11 ends M6's row, Mz and M10 share one row
of 2 µm fingers, the pfet source units of M5, M7 and M12 share one n-well, and the Miller capacitor is
a 2 × 2 array of 15.5 µm MIM units with its bottom plate on vout. v1 runs on metal 1 only. The nets
that the benches probe (v1, tail, mirror, vc, vz, vr) are labelled in the top cell. `make layout`
writes build/layout/core.gds and `make layout-png` redraws the picture.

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

In power-down (pd high) the driver draws 0.05 µA at most from vdd (ff_hot). The ibias pin is then
shunted to vss by a switch in the bias cell, so a bias source that stays on keeps its 10 µA flowing
into the pin. The chip's bias generator should be gated with pd to save it.

## Building and testing

The project needs these tools, which are on this machine and come from no registry: `signoff` (the
project's sign-off command), ngspice, xschem, Magic and the SKY130 kit at `$PDK_ROOT`. Python packages are
installed into `build/venv` from requirements.txt. Only **SIGNOFF PASS**, the last line of
`signoff run`, is signed off; SIGNOFF OPEN means that all that failed is on the pending list.

    make          # netlists, layout, signoff run on signoff/core.toml and signoff/driver.toml,
                  # the tables of results and the pending list
    make test     # netlists, pytest, the whole sign-off, a check that every bench ran at every corner
                  # on the extracted core, the tables and the pending list

`.ci/run` calls `make test`. The CI run above took 80 s on this machine with 8 cores.

Other targets: `make crossings` runs every bench at the crossings outside CI and writes
doc/crossings.md; `make mutants` breaks the measurement code one way at a time and checks that pytest
fails each time (all 22 breaks were caught on 2026-12-25); `make thd-floor` runs the THD bench's
settings on a linear stand-in (−209.7 dBc); `make diagram` redraws the block diagram.

## Contents

| Folder | What it holds |
|---|---|
| xschem/ | leaf cells `bias`, `pair`, `stage2`, `comp`, `gain_res` (draw.py typed out bias, stage2 and pair) |
| layout/ | Magic Tcl scripts of the core: `core.tcl` and the `pair`, `stage2` and `comp` parts it sources |
| spice/ | hand-written levels `core`, `ota`, `driver` |
| benches/ | ngspice decks, one a bench |
| lipzero/ | measurements: THD, settling, wake-up, loop gain and phase margin, zero against p2 |
| signoff/ | the locked limits, the driver's and the core's configurations with our own rows and planted faults, and `pending` |
| crossings/ | the configuration of the crossings run, kept out of signoff/ so that CI does not run it |
| scripts/ | shadow-device writer for the benches, corner check, crossings table, block diagram, layout picture |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | design review table, design notes, crossings table, block diagram and layout picture |

## Open items

`signoff/pending` lists what is not built yet, and CI prints it with every run: the error model with
its bench and THD sweeps (and so the model row, in the driver's configuration and the crossings'),
the datasheet, and the planted circuit fault that must move a model figure. The open-loop gain at
typical is 77.8 dB against the 80 dB stretch row after three recorded attempts (see
doc/design_notes.md).
