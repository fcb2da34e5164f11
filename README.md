# lipzerodriver

lipzerodriver is a SAR ADC driver for a wearable biosignal chip, designed at transistor level on SKY130.
An inverting gain of −2 (or −1, −4, −8, set by two code pins) around a two-stage Miller op-amp
drives the converter's 10 pF sampling capacitor at 1 Vpp, from 1.62 to 1.98 V and −20 to 85 °C. The op-amp's Miller capacitor is nulled by an nfet in
triode whose gate comes from a replica of the second stage, so the compensation zero follows the output
pole p2 across process, supply, temperature and output level.

![Block diagram](doc/block_diagram.png)

At gain −2 the signal enters at 0.35 V ± 0.25 V through the string below the tap (Rin), and the op-amp's non-inverting input sits at the
0.5 V reference, so vout = vref − 2 (vin − vref) swings 0.3 to 1.3 V around 0.8 V while the low-VT
input pair stays at a fixed common mode. The replica (M12, M10, M11) puts Mz's gate one VGS of M10 above
v1, so Rz = 1/(µCox (W/L)z VOV10) and Rz·gm6 depend on sizes and currents alone.

## Results

Every row runs on the drawn amplifier core, extracted from its layout by signoff (Magic, wiring
capacitance), with the bias cell and the gain network as schematics. The driver's rows run at gain
code 01. Figures are from the `make signoff` run on commit 1fee7f3, signoff 1.6c, at the five
corners of the specification, and the worst corner is named. `signoff/core.toml`, the per-code runs
at codes 00, 10 and 11 and the gain change ended in **SIGNOFF PASS**, with every planted fault
caught. `signoff/driver.toml` ended in SIGNOFF OPEN: every binding row of the specification is met
and its two planted faults are caught, and the one row of our own that is missed, the model's
settling agreement at ff_cold, is on the pending list (see Error model). The 80 dB stretch row is
missed and printed. doc/datasheet.md gives every row with its least, typical and greatest value.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| Output error against −2 transfer, 1 Vpp, 10 kHz (typical) | ≤ 20 mV | 3.52 mV | tt | extracted core | met |
| Output error against −2 transfer, 1 Vpp, 10 kHz | ≤ 20 mV | 3.92 mV | ff_cold | extracted core | met |
| Open-loop DC gain | ≥ 66 dB | 72.2 dB | ff_hot | extracted core | met |
| Open-loop DC gain at typical (stretch) | ≥ 80 dB | 77.8 dB | tt | extracted core | missed, stretch |
| Unity-gain bandwidth into 10 pF | ≥ 8 MHz | 9.51 MHz | ss_hot | extracted core | met |
| Phase margin, gain of −2 loop, vout 0.3 / 0.8 / 1.3 V | ≥ 60° | 64.5° | ff_cold | extracted core | met |
| Settling of a rising 0.5 V step to 0.05 % | ≤ 1000 ns | 323 ns | ss_hot | extracted core | met |
| Settling of a falling 0.5 V step to 0.05 % | ≤ 1000 ns | 328 ns | ss_hot | extracted core | met |
| THD at 1 Vpp, 10 kHz | ≤ −70 dBc | −91.1 dBc | ff_hot | whole driver, extracted core | met |
| Input-referred noise, 10 Hz to 1 MHz (typical) | ≤ 80 µV | 54.5 µV | tt | extracted core | met |
| Supply current at 1.8 V, 27 °C | ≤ 400 µA | 213 µA | tt | extracted core | met |
| Offset sigma, 30 seeded samples (stretch) | ≤ 3 mV | 1.01 mV | tt | extracted core | met, stretch |
| Wake-up from power-down to 1 mV | ≤ 10 µs | 0.67 µs | ss_hot | extracted core | met |
| Model against transistors on THD, 1 Vpp, 10 kHz | ≤ 3 dB | 0.08 dB | ss_cold | model and extracted core | met |
| Zero less p2 phase at loop crossover (own row) | ≤ 5° | 3.73° | ff_cold | extracted core | met |
| Saturation margins of M5, M1, M2, M6, M7, M12 (own rows) | ≥ 50 mV | 70.1 mV (M12) | ss_cold | extracted core | met |
| vdd current with pd high (own row) | ≤ 1 µA | 0.052 µA | ff_hot | extracted core | met |
| Gain error from the vin pin, two DC points (own row) | ±0.5 % | −0.094 % | ff_hot | extracted core | met |
| Gain error, 30 mismatch samples (own row) | ±0.5 % | −0.168 % | tt | extracted core | met |
| Zero less p2 phase, 30 mismatch samples (own row) | ≤ 5° | 2.08° | tt | extracted core | met |
| Phase margin, 30 mismatch samples (own row) | ≥ 60° | 67.0° | tt | extracted core | met |
| Output error against −2 transfer, 30 mismatch samples (own row) | ≤ 20 mV | 9.00 mV | tt | extracted core | met |
| Supply rejection at 10 kHz, input-referred (own row) | ≥ 80 dB | 89.0 dB | ss_cold | extracted core | met |
| With layout stress: zero less p2 phase (own row) | ≤ 5° | 4.62° | ff_cold | stress bench, extracted core | met |
| With layout stress: phase margin (own row) | ≥ 60° | 65.1° | ff_cold | stress bench, extracted core | met |
| With layout stress: output error against −2 transfer (own row) | ≤ 20 mV | 4.17 mV | ff_hot | stress bench, extracted core | met |
| With layout stress: systematic offset (own row) | −1 to 1 mV | 0.144 mV | ss_cold | stress bench, extracted core | met |
| Model THD, 1 Vpp, 10 kHz (own row) | ≤ −70 dBc | −91.1 dBc | ff_hot | model | met |
| Model settling, rising and falling 0.5 V steps (own rows) | ≤ 1000 ns | 354 ns | ss_hot | model | met |
| Model phase margin at vout = 0.8 V (own row) | ≥ 60° | 66.6° | ff_cold | model | met |
| Model against transistors: DC gain, UGB, phase margin, noise, THD at 100 kHz (own rows) | see below | see below | | model and extracted core | met |
| Model against transistors: settling (own row) | ≤ 20 % | 20.09 % | ff_cold | model and extracted core | **missed, pending** |
| Core alone, open-loop DC gain (`signoff/core.toml`) | ≥ 66 dB | 72.3 dB | ff_hot | extracted core | met |

signoff's own table labels the driver's figures "on the schematic", because bias and gain_net are
still schematics. Its note names those two as the cells simulated from SPICE netlists, and
`make corners` confirms that every run of every bench holds the extracted core. The noise, supply
current and systematic offset are also printed at every corner (rows of our own that gate nothing):
noise 48.2 to 61.3 µV, supply 207 to 217 µA, offset 0.17 to 0.22 mV. So are three benches for the
converter's side. The supply rejection (benches/psrr.sp), input-referred, reads 93.9 to 115.6 dB at
1 kHz, 89.0 to 96.0 dB at 10 kHz (the row) and 70.6 to 76.1 dB at 100 kHz. The 10 pF sampling
capacitor, reset to the far end of the swing and switched onto vout (benches/sampling.sp), settled to
250 µV in 501 ns at most (ss_hot, rising) against our own 1000 ns. The phase margin at vout = 0.8 V
with 0.5 pF and with 20 pF on vout (benches/loadrange.sp) reads 73.7° and 59.0° at worst (ff_cold)
against 60°, so at the fast corners the load range now stops short of 20 pF (62.6° at tt, 65.3° or
more at the slow corners). The same bench prints 50 pF too, gated by no row: 44.2° at ff_cold and
48.3° at tt. The 20 pF figure is on the pending list.

The supply rejection came back with the pair's well: with the well on vdd it read 60.5 to 64.3 dB at
10 kHz (the CI run on commit 42c265e), because vdd reached the input through the pair's bodies
(doc/design_notes.md).

The same rows were run once at six crossings of the specification's ranges outside CI
(`make crossings` on commit 54b594b, at gain −2, see doc/crossings.md), before the pair's well went
back on its source, the tail was split and the string widened; they have not been run on this
design. There, every binding row of the specification and every stress row was met, and the model
matched the transistors' THD within 0.07 dB. One row of our own was missed: the model's settling
agreement read 25.4 % at ss_hot_rclow and 22.0 % at ff_hot_lv against its 20 % bound. It stays in
`signoff/pending` (see Error model below).

The kit's res_high_po model has its voltage coefficient commented out, so the simulated THD holds no
distortion from the gain resistors. The error model carries the coefficients as parameters, zero in
sign-off, and `make sweeps` shows that a first-order coefficient of 1.24 × 10⁻³ /V (tt) or
1.17 × 10⁻³ /V (ff_hot) would bring the THD to −70 dBc (doc/datasheet.md). The resistors do make thermal noise in .noise: one unit alone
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

The core (pair, stage2 and comp) is drawn flat by `layout/core.tcl`, which sources one script for
the first stage (`pair.tcl`), one for the second stage (`stage2.tcl`) and one for the compensation
(`comp.tcl`). They place the kit's device generators and paint the wires between them. The core
measures 84.4 × 85.5 µm (7216 µm²).

Every matched finger sits inside its diffusion with the same context as its partner, so that the
diffusion-length stress terms of the kit's models act alike on both. The input pair is a
common-centroid quad (A B B A over B A A B) in its own n-well, which sits on the pair's common
source, tail. Each pair row is one ten-finger device that ends in tail strips, with a dummy finger
abutted on pitch at each end (every terminal on tail), so the outer active fingers see the inner
ones' diffusion length. The well's n+ ring is stitched to tail on every side and the p+ substrate
ring round it to vss on every side. The mirror is two swapped rows (D A A B B D over D B B A A D),
so M3 and M4 each hold every position of the diffusion once, and the dummies are abutted on the vss
end strips.

The tail source is one row of ten 10/2 µm pfet fingers between abutted vdd dummies, in the order
B A A' B A B B A' A B (A is M5 on vbp, A' is M5A on vbpa, B is M5B on vbpb), so the centroid of
each set lies within 0.4 µm of the row's centre. vbpa and vbpb leave the row westward on metal 2 to
the west edge, where the gain network will join.

M6's and M7's rows are 36 fingers each with their end dummies. M11's two units of two fingers sit in
M6's row in mirror places about the row's centre (the fifth and sixth fingers from each end), so
M11's centroid is M6's and a linear gradient moves both alike. M12's two units sit in the same
places of M7's row. Those places are the nearest to the row's mean stress that a unit starting on a
source strip can take: the units read 6 % (M11) and 9 % (M12) under their rows' mean 1/SA + 1/SB.
Mz (12 fingers) and M10 (12 fingers), both 1 µm wide and 1 µm long, are twelve equal two-finger
units on their own diffusions, interleaved in one row (Mz M10 Mz M10 Mz M10 M10 Mz M10 Mz M10 Mz),
so both share one centroid and every finger of both has the same distances to its diffusion ends.
A metal bus joins the M6 and M7 drains, and the Miller capacitor, a 2 × 2 array of 15.5 µm MIM
units, is tapped off it. v1 runs on metal 1 only and no dummy touches it.

| Port | Place on the outline | Layer |
|---|---|---|
| vdd | rail along the top edge | metal 2 over metal 1 |
| vss | rail along the bottom edge | metal 1 over metal 2 |
| inp | west edge, y = 72.6 µm | metal 2 |
| inn | west edge, y = 38.1 µm, the nearer to vout | metal 2 |
| vbp | east edge, y = 73.2 µm | metal 1 |
| vbpa | west edge, y = 73.4 µm | metal 2 |
| vbpb | west edge, y = 74.0 µm | metal 2 |
| pd | east edge, y = 11.7 µm | metal 2 |
| vout | west edge, y = 1.6 to 3.0 µm, beside Cc | metal 2 |

The bias cell is meant to join on the east edge. The nets that the benches probe (v1, tail, mirror,
vc, vz, vr) are labelled in the top cell. `make layout` writes build/layout/core.gds and
`make layout-png` redraws the picture.

### Layout stress

signoff's extraction writes no SA or SB, so its runs leave out the diffusion-length stress terms of
the kit's models. The command bench `stress` (`lipzero/stress.py`) stands in. It reads every gate of
build/layout/core.gds with KLayout, measures SA and SB, names the gate's nets from the top cell's
labels, and writes SA and SB onto an extracted finger with the same model, W, L, gate net and
source/drain nets. It then runs the offset, function and loop decks on that netlist at the corner.
Fingers of one class are in parallel, so it does not matter which of them takes which distances. The
bench fails when a gate sits in no diffusion, a net has no single label, or the layout and the
extraction disagree on any class's finger count.

| Row (own) | Figure | Limit |
|---|---|---|
| stress_offset | stress.stress_vos_mv | −1 to 1 mV |
| stress_transfer | stress.stress_error_mv | ≤ 20 mV |
| stress_phase_margin | stress.stress_pm_deg, vout 0.3 / 0.8 / 1.3 V | ≥ 60° |
| stress_zero_tracking | stress.stress_zero_error_deg, vout 0.3 / 0.8 / 1.3 V | ≤ 5° |

On the first drawing of the core the stress bench read 2.86 mV of offset and 6.6 to 9.1° of zero
tracking at tt, which confirmed the review's findings V1 and V2 (doc/design_notes.md). On the core as
drawn now (the `make signoff` run on commit 1fee7f3) every stress row is met at the five corners:
offset 0.121 to 0.144 mV, output error 3.44 to 4.17 mV, phase margin 65.1° at least (ff_cold) and
zero tracking 4.62° at most (ff_cold, vout = 1.3 V), which leaves 0.38° to the row. The zero tracking
read 4.96° with the pair's well on vdd and the replica units off their reference devices' centroids,
and the review traces what is left to the bias cell's vbp diode, which is not drawn yet and so sits
at the models' reference stress. Without SA and SB the stress bench's netlist gave signoff's own
figures exactly, which the design notes record. The planted fault `replica_single_fingers` puts M11
and M12 back as single fingers on their own diffusions beside their rows, and the stress bench's
zero-tracking row catches it: 10 of its 15 values are over 5°, up to 9.49° at ff_cold, in the same
run.

## Gain codes

Two static pins g1 g0 set the gain to −2^code: codes 00, 01, 10 and 11 give −1, −2, −4 and −8, and
code 01 is the specification's driver. The gain network (`gain_net`) is one string of 45 equal
res_high_po units (5.73 × 27.86 µm, 1.65 kΩ, 74.3 kΩ in all) from vin to vout, tapped at 1/(1 + G) of
the string from vin, that is at 5, 9, 15 and 22.5 units for codes 11, 10, 01 and 00. The half units
are two units in parallel. An nfet switch joins the selected tap to the op-amp's inverting input, so
it carries only the gate's current and its resistance stays out of the gain (a Kelvin tap). The
decoder is four NOR2 gates and two inverters in the cell. A MIM lead capacitor runs from vout to each
tap and is never switched, so each one leads every code: nearly all the lead sits on t00 (15 µm,
about 0.46 pF), where code 00 needs it, and the other taps carry 34 fF. Power-down leaves the string
and the selected switch in place, so vout follows vin.

The reference stays at 0.5 V at every code, so the input pair keeps the specification's common mode
and its well stays on its source:

    vout = vref − G (vin − vref)

The input window is the one that maps onto the converter's 0.3 to 1.3 V, clipped to 0.10 to 0.60 V,
so the system centres its signal for the code it selects. The reference's own error and noise reach
vout with gain 1 + G (see the datasheet's Reference pin section).

| Code | Gain | vin window | vin centre | vout | Input resistance (tt) | Tail fingers |
|---|---|---|---|---|---|---|
| 00 | −1 | 0.10 to 0.60 V | 0.35 V | 0.9 to 0.4 V | 37.1 kΩ | 3 |
| 01 | −2 | 0.10 to 0.60 V | 0.35 V | 1.3 to 0.3 V | 24.8 kΩ | 5 |
| 10 | −4 | 0.30 to 0.55 V | 0.425 V | 1.3 to 0.3 V | 14.9 kΩ | 5 |
| 11 | −8 | 0.40 to 0.525 V | 0.4625 V | 1.3 to 0.3 V | 8.25 kΩ | 10 |

The input resistances are the string's segments as the model bench's network run reads them at tt,
in the `make signoff` run on commit 1fee7f3.

The loop's feedback factor runs from 1/2 at code 00 to 1/9 at code 11, so the tail steps with the
code and the pair's gm1 follows the noise gain 1 + G. The tail is ten fingers of the bias unit in one
row: M5 (three, always on vbp), M5A (two, on from code 01 up) and M5B (five, on at code 11). The
decoder in gain_net takes each set's gate line to vbp through a transmission gate when its code
selects it and parks it at vdd otherwise, so no switch sits in series with the tail. Code 01 keeps
the five fingers of the specification's driver.

`signoff/codes.toml` holds our own rows at one code and runs once a code at codes 00, 10 and 11
(`signoff run signoff/codes.toml -D code=11`); `benches/codes/code_NN.spice` gives each code's
settings to its decks, and the driver's configuration takes code 01's. Each figure is measured once:
at code 01 every per-code figure comes from a driver bench (DC gain from openloop, transfer error from
function, phase margin and zero tracking from loop, settling from settle, THD from thd, saturation
margins from headroom, offset from offset, noise from noise, supply current from supply, the model's
own figures from model), and the gain error from the pins and its mismatch row sit in the driver's
configuration with the per-code gain_error deck. The transfer and gain-error rows of the per-code
configuration measure the gain from the vin and vref pins, because the input resistance falls to
8.25 kΩ at code 11 and the benches' 100 Ω source would otherwise enter the gain; the driver's
function row measures from the source. The worst figure of each row over the five corners, from the
`make signoff` run on commit 1fee7f3:

| Row (own, at every code and corner) | Limit | Code 00 | Code 01 | Code 10 | Code 11 |
|---|---|---|---|---|---|
| Open-loop DC gain at the code's common mode | ≥ 66 dB | 71.1 dB | 72.2 dB | 72.2 dB | 72.7 dB |
| Transfer error, full swing at 10 kHz | ≤ 20 mV | 2.52 mV | 3.92 mV (from the source) | 3.94 mV | 8.87 mV |
| Phase margin at three levels of the swing | ≥ 60° | 62.3° | 64.5° | 76.4° | 81.7° |
| Zero less p2 phase at three levels | ≤ 5° | 2.82° | 3.73° | 2.67° | 2.42° |
| Systematic offset | ±1 mV | 0.81 mV | 0.22 mV (printed row, ±3 mV) | 0.23 mV | −0.67 mV |
| Settling of a 0.5 V step (0.25 V at code 00), worse edge | ≤ 1000 ns | 443 ns | 328 ns | 545 ns | 667 ns |
| THD at the full swing and 10 kHz | ≤ −70 dBc | −97.1 dBc | −91.1 dBc | −86.3 dBc | −81.8 dBc |
| Gain error from a two-point DC run | ±0.5 % | −0.08 % | −0.09 % | −0.14 % | −0.23 % |
| Gain error, worst of 30 mismatch samples at tt | ±0.5 % | −0.14 % | −0.17 % | −0.25 % | −0.35 % |
| Least saturation margin (M5, M1, M2, M6, M7, M12) | ≥ 50 mV | 70.1 mV | 70.1 mV | 70.1 mV | 70.1 mV |
| Input-referred noise, 10 Hz to 1 MHz (printed) | 80 µV | **90.2 µV** | 61.3 µV | 49.8 µV | 38.8 µV |
| Supply current, bias input included (printed) | 400 µA | 207 µA | 217 µA | 217 µA | 242 µA |
| Model's own THD | ≤ −70 dBc | −97.0 dBc | −91.1 dBc | −86.3 dBc | −81.8 dBc |
| Model's own settling, worse edge | ≤ 1000 ns | 423 ns | 354 ns | 539 ns | 660 ns |
| Model's own phase margin at the swing's centre | ≥ 60° | 63.3° | 66.6° | 77.3° | 82.5° |
| Model against transistors on THD (code 11 only) | ≤ 3 dB | | | | 0.06 dB |

The phase margin binds at code 00 and ff_hot, where code 00 runs on three tail fingers and the lead
on t00 leads the loop, and the settling at code 11 and ss_hot, where the loop crosses over at the
op-amp's UGB over 9 with ten tail fingers. The least margin is M12's at ss_cold at every code. The
systematic offset moves with the code's tail, because the mirror's diode carries the code's current
while M4's drain sits at M6's VGS. The noise row is printed against the specification's 80 µV, which
holds at code 01 and typical; code 00's noise gain is 2 where its signal gain is 1, and it runs on
three tail fingers, so it reads 90.2 µV at ss_hot and 80.5 µV at tt (on the pending list under a key
of our own). The planted fault `tail_wrong_code` decodes M5B from code 10's select line, so code 11
runs on five fingers, and code 11's settle row catches it (1081 ns at ss_hot). The fault
`tail_one_finger_each` draws the tail row with one finger of each set, and the model's own settling at
code 11 catches it through the model's block runs (1005 to 1536 ns, every corner over 1 µs).

`signoff/gain_change.toml` steps the code from 00 to 11 and back with vin at 0.45 V through the 100 Ω
source and vref held at 0.5 V, so vout moves from 0.55 V to 0.90 V and back. The levels are read at
the pins, (1 + G) vref − G vin, which takes the source's drop at code 11 into account. A settling
figure is refused unless vout moves within 2 % of the step between the string's own levels,
(1 + G) inn − G vin, and ends inside the band, and the pins' step must itself be 0.35 V within 2 %,
so a stuck code cannot pass. The same deck is read a second time for vout's distance from each
code's level at the pins, and the planted fault `tap_neighbour`, which wires code 11's switch to code
10's tap, is caught there (200 mV off). In the same run vout settled within 668 ns after the change to
11 and 421 ns after the change back (ss_hot), against our own 2 µs, and stood within 6.2 mV of the
pins' level at code 11 and 1.7 mV at code 00 (ff_hot), which is the op-amp's offset at each code times
1 + G.

## Error model

The error model (`lipzero/model/`) writes the driver as the node equations of its blocks, and each
block's law comes from a run of that block alone on the extracted core at the same corner. The whole
driver's benches (THD, open loop, loop gain, settle, noise) never set a parameter: they are the other
side of every agreement row. The states are the inverting input, the four taps of the gain string,
the first stage's drive behind its delay (mostly the mirror pole), the Miller stage's v1, vc and
vout, and the vbp line, which each output step kicks through M7. The model runs at any gain code,
and its op-amp block runs run with that code's tail units: the code's tap joins inn through its
switch's on-resistance, and the other taps stay nodes of the string, each with its lead capacitor from
vout and its own capacitance. The string's own capacitance is one parameter a unit, spread over each
segment as a chain of the kit's π units gives it to first order: a capacitance to ground at each end
and a negative one across the segment, which grounded lumps alone cannot hold (doc/design_notes.md).
One function gives the named branch currents and another the node charges. The Jacobian, the capacitance matrix and every small-signal response (open loop, return
ratio, closed loop) are taken from those two functions by complex step, so the equations are written
once. `lipzero/model/parameters.py` holds the unit of every parameter, and a parameter file whose
units table differs is refused.

| Branch | Law | Block run (benches/model/) |
|---|---|---|
| i_string, the string's five segments | R0 (1 + vc1 V + vc2 V²) a unit, vc1 = vc2 = 0 in sign-off | network.sp: gain_net alone at the code, ±1 mV DC sweeps of each port, then AC with each port driven for the string's capacitance a unit and the lead and tap capacitances |
| i_switch, the code's tap into inn | its on-resistance | network.sp, as above |
| i1, the pair into v1 | i5 tanh(gm1 w / i5) − go1 u + c2 u² + c3 u³, with w = v + k2 v² + k3 v³ + … | stages.sp: v1 held, the input swept ±10 mV and ±0.8 V, then v1 swept ±15 mV |
| i6, M6 less M7 | a polynomial law of v1 and vout, never under M7's own current | stages.sp: v1 swept with vout loaded by the string at the code, the far end at the code's input centre and 12 levels either side; M7 alone with M6 off |
| i_z, Mz | a polynomial law of v1 and vc | miller.sp: v1 and vc held and swept |
| i_bp, the vbp line | gbp vb, and gm7 vb into vout | biasline.sp |

gm1, go1, C1, C2 and the first stage's delay are the loop bench's block values, solved from its
four AC runs with the Miller capacitor and M6's couplings as measured in place (miller.sp). The
capacitor reads 2.05 pF there against 1.96 pF for the loop bench's copy, because its top plate wiring
adds 94 fF, and M6 couples v1 into vout with 342 fF (its channel) but vout into v1 with only 72 fF.
That 72 fF grows to 78 fF at vout = 0.3 V, and its charge is what carries the output's swing into v1,
so the model holds it as a function of the gate-drain voltage. The pair's own DC run gives gm1 and
go1 within 10⁻⁵ of the loop bench's, which shows that the two agree.

The second stage's law runs in vout and in v1's departure from the line that the loaded stage follows,
so the band of the runs is a rectangle. The law covers 0.27 to 1.33 V, the 1 Vpp swing and 30 mV,
inside the knees of M6 and M7, and outside its band each law continues as its tangent. The orders
are the fewest terms whose rms residual reaches 0.5 nA (tt: 2 in v1 and 9 in vout, 0.46 nA), and
modelbench.log prints the residual of every order tried. A second law over 0.17 to 1.43 V serves the
THD sweeps beyond 1 Vpp and is left out, with a note in the log, where the runs cannot reach it.

The noise density is the op-amp's own (opamp_noise.sp: the op-amp alone, its loop closed for DC by a
noiseless copy of vout, fitted as white + flicker / f^slope with the slope free) together with 4kTR of
the source's 100 Ω, each segment of the string, the switch and the 1 kΩ in series with vref,
carried to the driver's input through the noise gain. kT is read from a plain 1 kΩ resistor in the same deck.

| Agreement row (own) | Bound | tt | ss_cold | ss_hot | ff_cold | ff_hot | Why this bound |
|---|---|---|---|---|---|---|---|
| THD at 1 Vpp, 10 kHz (`model_thd`, locked) | 3 dB | 0.05 dB | 0.08 dB | 0.07 dB | 0.03 dB | 0.01 dB | the specification's |
| THD at 1 Vpp, 100 kHz (`model_thd_100k`, tt and ff_hot) | 3 dB | 1.81 dB | 2.50 dB (printed) | 1.56 dB (printed) | 2.05 dB (printed) | 1.20 dB | as at 10 kHz; here the loop gain at the harmonics is about 20 and the dynamics set the THD |
| Open-loop DC gain | 0.1 dB | 0.0006 dB | 0.0012 dB | 0.0006 dB | 0.0016 dB | 0.0007 dB | the static laws compose A0, so a larger error means a law is wrong |
| Unity-gain bandwidth | 5 % | 1.08 % | 0.09 % | 0.93 % | 1.29 % | 2.02 % | the first stage's delay is one pole where the mirror gives a pole and a zero |
| Phase margin at vout = 0.8 V | 2° | 0.22° | 0.03° | 0.03° | 0.46° | 0.43° | as for the UGB; 2° moves the settling by a few percent |
| 0.05 % settling, worse edge | 20 % | 15.0 % | 6.9 % | 7.7 % | **20.1 %, missed** | 19.5 % | the transistors approach the final value more slowly after slewing, see below |
| Integrated noise, 10 Hz to 1 MHz | 10 % | 0.40 % | 0.44 % | 0.59 % | 0.27 % | 0.28 % | the noise gain is taken as flat with frequency |

Figures from the model bench of the `make signoff` run on commit 1fee7f3, at gain −2; the bench
prints the 100 kHz error at every corner and the row holds it at tt and ff_hot. The model settles
faster than the transistors at every corner, most at the fast corners, where its falling edge slews
10 % faster (12.4 against 11.2 V/µs at ff_cold, the bench's slew run, 1 V steps into 10 pF). Its
first stage hands the whole tail current to v1 at once, where the transistors' mirror node recovers
slowly after M1 turns off. With the pair's well back on its source and the wider string units the
row reads 20.1 % at ff_cold against its 20 % bound (6.3 % before), and it is on the pending list with
its attempts; the first stage's transient block run, with its tail and mirror nodes as states, is the
plan's fix. The phase-margin agreement still takes gm1, go1, C1, C2 and the first stage's delay from
the loop bench, so it compares the model with the run that feeds it; that too is for the model's
repair.

The model's own THD, settling on each edge and phase margin are also held to the specification's
limits at every corner, so a circuit slip that the model follows through its block runs still fails a
row. The planted fault `tail_one_finger_each` draws the tail row with one finger of each set, in the
layout and the schematic alike; the model's own rising edge at code 11 then settles in 1005 to
1536 ns, over the 1000 ns row at every corner (worst ss_hot), in the `make signoff` run on commit
1fee7f3. In the same run `shorted_mz` was caught by the zero-tracking row (15 of 15 values over 5°,
up to 11.9° at ff_cold), `replica_single_fingers` by the stress bench's zero-tracking row (up to
9.49°), `tail_wrong_code` by code 11's settle row (1081 ns at ss_hot) and `tap_neighbour` by the gain
change's level at code 11 (200 mV off). `pair_finger_on_v1` is caught by the core's LVS.

`make sweeps` runs the model over amplitude (0.1 to 1.2 Vpp at 10 kHz) and frequency (1 to 100 kHz
at 1 Vpp) at tt and at ff_hot, the worst THD corner, from the parameters of the last whole sign-off
run, with transistor spot checks at 0.2, 1.0 and 1.2 Vpp and at 1, 10 and 100 kHz. It prints a line
for each spot check and each miss, and writes doc/thd_sweeps.csv and doc/thd_sweeps.png, and
doc/resistor_coefficient.csv and .png for the gain resistors' voltage coefficient. The committed
sweeps come from the run on commit 497e4ad, before the gain codes and the changes to the first
stage and the string, and have not been run since: every spot check is within 1.82 dB of the model (100 kHz
at tt), and the resistor sweep still puts −70 dBc at a first-order coefficient of 1.24 × 10⁻³ /V (tt)
and 1.17 × 10⁻³ /V (ff_hot). `make sweeps` took 79 minutes on one core for both, while other jobs
shared the machine (a model point takes 5 to 60 s of CPU, a spot check 15 to 19 s).

## Ports

The `driver` subcircuit (spice/driver.spice) takes its ports in this order. xschem/driver.sym places
it in a schematic, and xschem/driver_tb.sch is a testbench of it (the schematic cells, not the
extracted core). After `make netlists`, open it from the project root with
`xschem --rcfile $PDK_ROOT/sky130A/libs.tech/xschem/xschemrc xschem/driver_tb.sch` and simulate from
xschem's menu; its note gives the batch command. The leaf cells have symbols beside their schematics.

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | substrate too |
| vin | input | 0.10 to 0.60 V | loads its source with the string below the selected tap (below) |
| vref | input | 0.5 V at every code | gate only; its error and noise reach vout with gain 1 + G |
| ibias | input | 10 µA into the pin | into a diode-connected nfet |
| pd | input | CMOS, static | high powers down; vout then follows vin |
| g1, g0 | input | CMOS, static | gain code, −2^(2 g1 + g0) |
| vout | output | 0.3 to 1.3 V | drives 10 pF and the string |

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

`.ci/run` calls `make test`. The clean-clone CI run (`bash .ci/run` with an empty HOME) on commit
61ba59b took 1242 s on this machine with 8 cores and nothing else running: pytest took 326 s, and
the sign-off, the corner check and the tables the rest. A second one on commit 3e3f0cc, after the
docs, the block diagram and the mutant script had changed, was green in 1328 s, and a third on
commit a970cd1, where the driver's supply deck took over the per-code copy, in 1234 s, each with the
same figures in every table. Its figures are those of the `make signoff`
run on commit 1fee7f3 that the tables here quote, value for value (the commits between changed docs
and the wording of two rows only). The per-code configuration no longer runs at code 01, which the
driver's benches measure, and the per-code runs and the gain change still go side by side after the
driver. CI's budget is 25 minutes alone on 8 cores.

Other targets, outside CI:

| Target | What it does |
|---|---|
| `make sweeps` | the model's THD over amplitude and frequency with transistor spot checks, and its THD against the resistors' voltage coefficient, from the last whole run |
| `make datasheet-plots` | the datasheet's loop gain, step response, noise density and wake-up plots from the last whole run |
| `make datasheet-table` | the datasheet's table of rows from the last whole runs of both configurations |
| `make crossings` | every bench at the crossings of the specification's ranges, into doc/crossings.md |
| `make mutants` | breaks the measurement and model code one way at a time and checks that pytest fails each time, and prints how many were caught. It holds 74 breaks. The run on commit e060f18 caught 72 and counted two as missed because this change's edits had moved their patterns (the model's tap-capacitance check and the fit's lead sign at a tap); with the patterns mended those two were run alone on the same cases and caught |
| `make thd-floor` | the THD bench's settings on a linear stand-in (−209.7 dBc) |
| `make layout-png`, `make diagram` | the layout picture (needs `$PYTHON_EXE` with KLayout's Python module) and the block diagram |

## Contents

| Folder | What it holds |
|---|---|
| xschem/ | leaf cells `bias`, `pair`, `stage2`, `comp`, `gain_net`, their symbols, the driver's symbol and a testbench schematic |
| layout/ | Magic Tcl scripts of the core: `core.tcl` and the `pair`, `stage2` and `comp` parts it sources |
| spice/ | hand-written levels `core`, `ota`, `driver` |
| benches/ | ngspice decks, one a bench; benches/codes/ holds each gain code's settings and the per-code and gain-change decks, benches/model/ the model bench's block runs |
| lipzero/ | measurements (THD, settling, wake-up, loop gain and phase margin, zero against p2), the block-run fits (`blockfit.py`), the model's command bench (`modelbench.py`), and the stress bench (`stress.py`) with its GDS reader (`layoutstress.py`) |
| lipzero/codes.py | the per-code and gain-change measurements |
| lipzero/model/ | the error model: parameters and their units, the blocks' laws, the driver's node equations and its figures |
| signoff/ | the locked limits, the driver's and the core's configurations, the per-code configuration for codes 00, 10 and 11 (`codes.toml`, with `codes_NN.toml` for rows of one code) and the gain change's, with our own rows and planted faults, and `pending` |
| crossings/ | the configuration of the crossings run, kept out of signoff/ so that CI does not run it |
| scripts/ | shadow-device writer for the benches, corner check, crossings table, datasheet table and plots, THD and resistor sweeps, block diagram, layout picture |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet with its plots, sweeps (CSV and PNG), design review table, design notes, crossings table, block diagram and layout picture |

## Open items

Every row, cell and fault of the specification is built. `signoff/pending`, which CI prints with every
run, holds eight rows.

- The model's settling agreement, a row of our own, reads 20.1 % at ff_cold against its 20 % bound:
  the model's falling edge slews 10 % faster than the transistors'. Its attempts are listed with the
  row; the first stage's transient block run, with its tail and mirror nodes as states, is the plan's
  fix. Outside CI, at two crossings of the specification's ranges (ss_hot_rclow and ff_hot_lv), the
  same figure was 25.4 % and 22.0 % on the design before the pair's well went back on its source
  (the crossings run on commit 54b594b).
- The phase margin with 20 pF on vout at code 01, a printed row, reads 59.0° at ff_cold, so the load
  range stops short of 20 pF at the fast corners. It is listed under a key of our own.
- The per-code noise row, printed against the specification's 80 µV, reads 90.2 µV at gain −1 and
  ss_hot (80.5 µV at tt); it gates nothing and is listed under a key of our own.
- The open-loop gain at typical, 77.8 dB against the 80 dB stretch row, after three recorded
  attempts; it is a stretch row, so it is printed as missed and gates nothing, and it is listed under
  a key of our own because signoff refuses a pending row under the row's key when nothing fails
  there.
- signoff's extraction writes no SA or SB (the reason starts with 'tool:'), and the stress bench
  stands in. Every row of the stress bench is met.
- Two parts of the plan are not built yet: duty-cycled operation, which the plan now has in place of
  the low-power mode (design review P4), and the whole driver drawn as one macro (the bias cell and
  the gain network are still schematics).

`signoff run signoff/driver.toml --release`, which holds the release bars and lets nothing stay open,
was run once on commit 0257481, before the core was redrawn and the model composed, and ended in
**SIGNOFF PASS** (32 of 32 rows, both planted faults then in the configuration caught). It has not
been run since. The crossings' listed row belongs to crossings/driver.toml, which the release run does
not include.
