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
code 01. Figures are from the clean-clone CI run on commit 42c265e, signoff 1.6c, at the five
corners of the specification, and the worst corner is named. `signoff/core.toml`,
`signoff/driver.toml` and the gain change ended in **SIGNOFF PASS**: every binding row is met and
the four planted faults are caught. Codes 00, 01 and 10 ended in SIGNOFF PASS, code 11 in SIGNOFF
OPEN with its misses listed (see Gain codes). The 80 dB stretch row is missed and printed.
doc/datasheet.md gives every row with its least, typical and greatest value.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| Output error against −2 transfer, 1 Vpp, 10 kHz (typical) | ≤ 20 mV | 3.49 mV | tt | extracted core | met |
| Output error against −2 transfer, 1 Vpp, 10 kHz | ≤ 20 mV | 3.83 mV | ff_hot | extracted core | met |
| Open-loop DC gain | ≥ 66 dB | 77.3 dB | ff_hot | extracted core | met |
| Open-loop DC gain at typical (stretch) | ≥ 80 dB | 78.9 dB | tt | extracted core | missed, stretch |
| Unity-gain bandwidth into 10 pF | ≥ 8 MHz | 9.42 MHz | ss_hot | extracted core | met |
| Phase margin, gain of −2 loop, vout 0.3 / 0.8 / 1.3 V | ≥ 60° | 70.8° | ff_hot | extracted core | met |
| Settling of a rising 0.5 V step to 0.05 % | ≤ 1000 ns | 400 ns | ss_hot | extracted core | met |
| Settling of a falling 0.5 V step to 0.05 % | ≤ 1000 ns | 398 ns | ss_hot | extracted core | met |
| THD at 1 Vpp, 10 kHz | ≤ −70 dBc | −99.5 dBc | ff_hot | whole driver, extracted core | met |
| Input-referred noise, 10 Hz to 1 MHz (typical) | ≤ 80 µV | 51.7 µV | tt | extracted core | met |
| Supply current at 1.8 V, 27 °C | ≤ 400 µA | 200 µA | tt | extracted core | met |
| Offset sigma, 30 seeded samples (stretch) | ≤ 3 mV | 0.82 mV | tt | extracted core | met, stretch |
| Wake-up from power-down to 1 mV | ≤ 10 µs | 0.596 µs | ss_hot | extracted core | met |
| Model against transistors on THD, 1 Vpp, 10 kHz | ≤ 3 dB | 0.07 dB | ss_cold | model and extracted core | met |
| Zero less p2 phase at loop crossover (own row) | ≤ 5° | 3.70° | ss_cold | extracted core | met |
| Saturation margins of M5, M1, M2, M6, M7, M12 (own rows) | ≥ 50 mV | 70.1 mV (M12) | ss_cold | extracted core | met |
| vdd current with pd high (own row) | ≤ 1 µA | 0.052 µA | ff_hot | extracted core | met |
| Zero less p2 phase, 30 mismatch samples (own row) | ≤ 5° | 3.08° | tt | extracted core | met |
| Phase margin, 30 mismatch samples (own row) | ≥ 60° | 74.3° | tt | extracted core | met |
| Output error against −2 transfer, 30 mismatch samples (own row) | ≤ 20 mV | 8.74 mV | tt | extracted core | met |
| With layout stress: zero less p2 phase (own row) | ≤ 5° | 4.96° | ff_cold | stress bench, extracted core | met |
| With layout stress: phase margin (own row) | ≥ 60° | 69.5° | ff_cold | stress bench, extracted core | met |
| With layout stress: output error against −2 transfer (own row) | ≤ 20 mV | 4.17 mV | ff_hot | stress bench, extracted core | met |
| With layout stress: systematic offset (own row) | −1 to 1 mV | 0.126 mV | ss_cold | stress bench, extracted core | met |
| Model THD, 1 Vpp, 10 kHz (own row) | ≤ −70 dBc | −99.5 dBc | ff_hot | model | met |
| Model settling, rising and falling 0.5 V steps (own rows) | ≤ 1000 ns | 390 ns | ss_hot | model | met |
| Model phase margin at vout = 0.8 V (own row) | ≥ 60° | 72.4° | ff_hot | model | met |
| Model against transistors: DC gain, UGB, phase margin, settling, noise, THD at 100 kHz (own rows) | see below | see below | | model and extracted core | met |
| Core alone, open-loop DC gain (`signoff/core.toml`) | ≥ 66 dB | 77.4 dB | ff_hot | extracted core | met |

signoff's own table labels the driver's figures "on the schematic", because bias and gain_net are
still schematics. Its note names those two as the cells simulated from SPICE netlists, and
`make corners` confirms that every run of every bench holds the extracted core. The noise, supply
current and systematic offset are also printed at every corner (rows of our own that gate nothing):
noise 44.7 to 59.3 µV, supply 195 to 204 µA, offset 0.20 to 0.23 mV. So are three benches for the
converter's side: supply rejection at 10 kHz (benches/psrr.sp) 60.5 to 64.3 dB against our own 60 dB;
the 10 pF sampling capacitor, reset to the far end of the swing and switched onto vout
(benches/sampling.sp), settled to 250 µV in 445 ns at most (ss_hot, rising) against our own 1000 ns;
and the phase margin at vout = 0.8 V with 0.5 pF and with 20 pF on vout (benches/loadrange.sp), 80.7°
and 64.6° at worst (ff_hot) against 60°. The same bench prints 50 pF too, gated by no row: the margin
there is 48.9° at ff_cold and 49.0° at ff_hot, so the datasheet gives 0.5 to 20 pF as the load range.

The supply rejection was 91 to 101 dB before the pair's n-well moved to vdd. At tt the psrr deck of
the CI run reads 62.4 dB, and 89.7 dB with only the pair's bodies put back on tail in its netlist,
so vdd now reaches the input through the pair's bodies. It is the price of the headroom at gain −8
(doc/design_notes.md).

The same rows were run once at six crossings of the specification's ranges outside CI
(`make crossings` on commit 54b594b, at gain −2, see doc/crossings.md): slow and cold at 1.98 V,
fast and hot at 1.62 V, and fast transistors with high passives or slow ones with low passives at
both ends of the temperature range. Every binding row of the specification and every stress row was
met there (stressed zero tracking 4.95° at most, at ff_hot_lv), and the model matched the
transistors' THD within 0.07 dB. One row of our own was missed: the model's settling agreement read
25.4 % at ss_hot_rclow and 22.0 % at ff_hot_lv against its 20 % bound. It stays in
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
tracking at tt, which confirmed the review's findings V1 and V2 (doc/design_notes.md). On the redrawn
core (the CI run on commit 42c265e) every stress row is met at the five corners: offset 0.084 to
0.126 mV, output error 3.59 to 4.17 mV, phase margin 69.5° at least (ff_cold) and zero tracking
4.96° at most (ff_cold, vout = 1.3 V), against 4.60° before the pair's n-well moved to vdd and M5
to L = 2.2 (doc/design_notes.md). Without SA and SB the stress bench's netlist
gave signoff's own figures exactly, which the design notes record. The planted fault
`replica_single_fingers` puts M11 and M12 back as single fingers on their own diffusion beside their
rows, and the stress bench's zero-tracking row catches it: 11 of its 15 values are over 5°, up to 10.8° at
ff_cold, in the same run.

## Gain codes

Two static pins g1 g0 set the gain to −2^code: codes 00, 01, 10 and 11 give −1, −2, −4 and −8, and
code 01 is the specification's driver. The gain network (`gain_net`) is one string of 45 equal
res_high_po units (2.85 × 13.24 µm, 1.65 kΩ, 74.3 kΩ in all) from vin to vout, tapped at 1/(1 + G) of
the string from vin, that is at 5, 9, 15 and 22.5 units for codes 11, 10, 01 and 00. An nfet switch
joins the selected tap to the op-amp's inverting input, so it carries only the gate's current and
its resistance stays out of the gain (a Kelvin tap). The decoder is four NOR2 gates and two inverters
in the cell. A MIM lead capacitor runs from vout to each tap and is never switched, so each one leads
every code: nearly all the lead sits on t00 (0.59 pF), where code 00 needs it, and the other taps
carry 34 fF. Power-down leaves the string and the selected switch in place, so vout follows vin.

The reference follows the code, vref = (0.8 + 0.35 G)/(1 + G), so the input stays centred at 0.35 V
and the output at 0.8 V at every code. At gain −8 the op-amp's common mode falls to 0.40 V; the
pair's n-well moved from its source to vdd, so the body effect lifts the tail and M1 and M2 keep
their drain-source voltage, and the tail source M5 went to L = 2.2 to take back the gm1 that this
added (doc/design_notes.md).

| Code | Gain | vref | vin for the full swing | Input resistance (tt) | vout |
|---|---|---|---|---|---|
| 00 | −1 | 0.575 V | 0.10 to 0.60 V | 37.2 kΩ | 0.55 to 1.05 V |
| 01 | −2 | 0.500 V | 0.10 to 0.60 V | 24.8 kΩ | 0.3 to 1.3 V |
| 10 | −4 | 0.440 V | 0.225 to 0.475 V | 14.9 kΩ | 0.3 to 1.3 V |
| 11 | −8 | 0.400 V | 0.2875 to 0.4125 V | 8.26 kΩ | 0.3 to 1.3 V |

`signoff/codes.toml` holds our own rows at one code and runs once a code (`signoff run
signoff/codes.toml -D code=11`); `benches/codes/code_NN.spice` gives each code's settings to its
decks. The transfer and gain-error rows measure the gain from the vin and vref pins, because the
input resistance falls to 8.26 kΩ at code 11 and the benches' 100 Ω source would otherwise enter
the gain. The worst figure of each row over the five corners, from the
clean-clone CI run on commit 42c265e (the `make signoff` run on commit baa01ba gave the same
figures, value for value):

| Row (own, at every code and corner) | Limit | Code 00 | Code 01 | Code 10 | Code 11 |
|---|---|---|---|---|---|
| Open-loop DC gain at the code's common mode | ≥ 66 dB | 77.7 dB | 77.3 dB | 76.9 dB | 76.4 dB |
| Transfer error from the pins, full swing at 10 kHz | ≤ 20 mV | 1.50 mV | 3.10 mV | 4.54 mV | 7.61 mV |
| Phase margin at three levels of the swing | ≥ 60° | 63.4° | 70.8° | 81.5° | 87.4° |
| Settling of a 0.5 V step (0.25 V at code 00), worse edge | ≤ 1000 ns | 295 ns | 399 ns | 686 ns | **1214 ns, missed** |
| THD at the full swing and 10 kHz | ≤ −70 dBc | −121.0 dBc | −99.4 dBc | −93.2 dBc | −87.0 dBc |
| Gain error from a two-point DC run | ±0.5 % | −0.04 % | −0.05 % | −0.08 % | −0.15 % |
| Gain error, worst of 30 mismatch samples at tt | ±0.5 % | −0.32 % | 0.26 % | −0.36 % | **−0.55 %, missed** |
| Least saturation margin (M5, M1, M2, M6, M7, M12) | ≥ 50 mV | 70.1 mV | 70.1 mV | 70.1 mV | 70.1 mV |
| Input-referred noise, 10 Hz to 1 MHz (printed) | 80 µV | 80.9 µV | 59.3 µV | 47.4 µV | 41.0 µV |
| Model's own THD | ≤ −70 dBc | −121.4 dBc | −99.4 dBc | −93.3 dBc | −87.1 dBc |
| Model's own settling, worse edge | ≤ 1000 ns | 318 ns | 390 ns | 685 ns | **1214 ns, missed** |
| Model's own phase margin at vout = 0.8 V | ≥ 60° | 65.0° | 72.4° | 82.2° | 87.6° |
| Model against transistors on THD (code 11 only) | ≤ 3 dB | | | | 0.10 dB |

The phase margin binds at code 00 and ff_hot, the settling at code 11 and ss_hot, where the loop
crosses over at the op-amp's UGB over 9 (1.2 MHz). The least margin is M12's at ss_cold at every
code, as at code 01. Code 11's settling and its gain error under mismatch stay in
`signoff/pending` after three recorded attempts each (doc/design_notes.md), and the model's own
settling at code 11 misses with the transistors'. The noise row is printed against the
specification's 80 µV, which holds at code 01 and typical; code 00's noise gain is 2 where its
signal gain is 1.

`signoff/gain_change.toml` steps the code from 00 to 11 and back with vin at 0.4125 V, where vout
moves from 0.7375 V to 0.30 V, and vref steps with the code. A settling figure is refused unless the
step is within 2 % of its size and vout ends inside the band, so a stuck code cannot pass. The same
deck is read a second time for the level vout reaches at each code, and the planted fault
`tap_neighbour`, which wires code 11's switch to code 10's tap, is caught there. In the same run vout settled within 1241 ns after the change to 11 (ss_hot) and
250 ns after the change back, against our own 2 µs, and stood within 4.1 mV of 0.30 V at code 11.

## Error model

The error model (`lipzero/model/`) writes the driver as the node equations of its blocks, and each
block's law comes from a run of that block alone on the extracted core at the same corner. The whole
driver's benches (THD, open loop, loop gain, settle, noise) never set a parameter: they are the other
side of every agreement row. The states are the inverting input, the four taps of the gain string,
the first stage's drive behind its delay (mostly the mirror pole), the Miller stage's v1, vc and
vout, and the vbp line, which each output step kicks through M7. The model runs at any gain code:
the code's tap joins inn through its switch's on-resistance, and the other taps stay nodes of the
string, each with its lead capacitor from vout and its own capacitance. One function gives the named branch currents and another the node
charges. The Jacobian, the capacitance matrix and every small-signal response (open loop, return
ratio, closed loop) are taken from those two functions by complex step, so the equations are written
once. `lipzero/model/parameters.py` holds the unit of every parameter, and a parameter file whose
units table differs is refused.

| Branch | Law | Block run (benches/model/) |
|---|---|---|
| i_string, the string's five segments | R0 (1 + vc1 V + vc2 V²) a unit, vc1 = vc2 = 0 in sign-off | network.sp: gain_net alone at the code, ±1 mV DC sweeps of each port, then AC with each port driven for the lead and tap capacitances |
| i_switch, the code's tap into inn | its on-resistance | network.sp, as above |
| i1, the pair into v1 | i5 tanh(gm1 w / i5) − go1 u + c2 u² + c3 u³, with w = v + k2 v² + k3 v³ + … | stages.sp: v1 held, the input swept ±10 mV and ±0.4 V, then v1 swept ±15 mV |
| i6, M6 less M7 | a polynomial law of v1 and vout, never under M7's own current | stages.sp: v1 swept with vout loaded by the string at the code, the far end at the input's 0.35 V and 12 levels either side; M7 alone with M6 off |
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
| THD at 1 Vpp, 10 kHz (`model_thd`, locked) | 3 dB | 0.05 dB | 0.07 dB | 0.07 dB | 0.04 dB | 0.03 dB | the specification's |
| THD at 1 Vpp, 100 kHz (`model_thd_100k`, tt and ff_hot) | 3 dB | 1.92 dB | 2.73 dB (printed) | 1.69 dB (printed) | 2.22 dB (printed) | 1.35 dB | as at 10 kHz; here the loop gain at the harmonics is about 20 and the dynamics set the THD |
| Open-loop DC gain | 0.1 dB | 0.0006 dB | 0.0011 dB | 0.0007 dB | 0.0016 dB | 0.0007 dB | the static laws compose A0, so a larger error means a law is wrong |
| Unity-gain bandwidth | 5 % | 0.87 % | 0.69 % | 1.51 % | 0.10 % | 1.11 % | the first stage's delay is one pole where the mirror gives a pole and a zero |
| Phase margin at vout = 0.8 V | 2° | 0.01° | 0.07° | 0.05° | 0.02° | 0.06° | as for the UGB; 2° moves the settling by a few percent |
| 0.05 % settling, worse edge | 20 % | 10.2 % | 4.4 % | 5.7 % | 6.3 % | 6.3 % | the transistors approach the final value more slowly after slewing, see below |
| Integrated noise, 10 Hz to 1 MHz | 10 % | 0.23 % | 0.29 % | 0.39 % | 0.12 % | 0.17 % | the noise gain is taken as flat with frequency |

Figures from the model bench of the clean-clone CI run on commit 42c265e, at gain −2; the bench
prints the 100 kHz error at every corner and the row holds it at tt and ff_hot. The model settles
faster than the transistors at every corner: after the edge has slewed, the transistors' error
decays with about the vbp line's time constant while the model's falls away sooner, although the
model follows the line itself. Its slew rates, from the tail current of the pair's own run, are 5 to
11 % above the transistors' (the bench's slew run, 1 V steps into 10 pF).

The model's own THD, settling on each edge and phase margin are also held to the specification's
limits at every corner, so a circuit slip that the model follows through its block runs still fails a
row. The planted fault `tail_one_finger` draws the tail source M5 as one finger in place of five, in
the layout and the schematic alike; with the composed model the rising edge then settles in 843 to
1360 ns, over the 1000 ns row at three of the five corners (worst ss_hot), in the CI run on commit
42c265e. In the same run `shorted_mz` was caught by the zero-tracking row (15 of 15 values over 5°,
up to 12.6° at ff_cold), `replica_single_fingers` by the stress bench's zero-tracking row (up to
10.8°), and `tap_neighbour` by the gain change's level at code 11 (51.8 mV off).

`make sweeps` runs the model over amplitude (0.1 to 1.2 Vpp at 10 kHz) and frequency (1 to 100 kHz
at 1 Vpp) at tt and at ff_hot, the worst THD corner, from the parameters of the last whole sign-off
run, with transistor spot checks at 0.2, 1.0 and 1.2 Vpp and at 1, 10 and 100 kHz. It prints a line
for each spot check and each miss, and writes doc/thd_sweeps.csv and doc/thd_sweeps.png, and
doc/resistor_coefficient.csv and .png for the gain resistors' voltage coefficient. The committed
sweeps come from the run on commit 497e4ad, before the gain codes, and have not been run since: every spot check is within 1.82 dB of the model (100 kHz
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
| vref | input | 0.5 V at code 01, see below | gate only |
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
42c265e took 1222 s on this machine with 8 cores, while a mutant run at low priority shared it:
pytest took 199 s, the driver's rows 209 s and its three planted faults 433 s, and the four code
runs and the gain change, side by side, about 6 minutes. The tables here quote that run. The
`make signoff` run on commit baa01ba gave the same per-code figures, and the clean-clone CI run on
commit a465131 (the last change to code, a shared reader in lipzero/codes.py) gave every figure of
every configuration the same, value for value, in 1190 s.

Other targets, outside CI:

| Target | What it does |
|---|---|
| `make sweeps` | the model's THD over amplitude and frequency with transistor spot checks, and its THD against the resistors' voltage coefficient, from the last whole run |
| `make datasheet-plots` | the datasheet's loop gain, step response, noise density and wake-up plots from the last whole run |
| `make datasheet-table` | the datasheet's table of rows from the last whole runs of both configurations |
| `make crossings` | every bench at the crossings of the specification's ranges, into doc/crossings.md |
| `make mutants` | breaks the measurement and model code one way at a time and checks that pytest fails each time (71 breaks; it prints how many were caught: 71 of 71 in the run started on commit 42c265e, whose later breaks ran on the tree of a465131) |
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
| signoff/ | the locked limits, the driver's and the core's configurations, the per-code configuration (`codes.toml`, with `codes_NN.toml` for rows of one code) and the gain change's, with our own rows and planted faults, and `pending` |
| crossings/ | the configuration of the crossings run, kept out of signoff/ so that CI does not run it |
| scripts/ | shadow-device writer for the benches, corner check, crossings table, datasheet table and plots, THD and resistor sweeps, block diagram, layout picture |
| tests/ | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| doc/ | datasheet with its plots, sweeps (CSV and PNG), design review table, design notes, crossings table, block diagram and layout picture |

## Open items

Every row, cell and fault of the specification is built. `signoff/pending`, which CI prints with every
run, holds eleven rows.

- At gain −8 (code 11) the settling of a 0.5 V step, on each edge, misses our own 1000 ns at ss_hot
  and ss_cold (1214 ns at worst), and so does the model's own settling, which follows the
  transistors. The loop crosses over at the op-amp's UGB over 9. Three recorded attempts are in
  doc/design_notes.md.
- At gain −8 the gain error in the worst of 30 mismatch samples is −0.55 % against our own 0.5 %.
  Larger string units met it but cost code 00's phase margin or code 01's stressed zero tracking
  (three recorded attempts in doc/design_notes.md).
- The per-code noise row, printed against the specification's 80 µV, reads 80.9 µV at gain −1 and
  ss_hot; it gates nothing and is listed under a key of our own.
- Outside CI, at two crossings of the specification's ranges (ss_hot_rclow and ff_hot_lv), the
  model's settling was 25.4 % and 22.0 % faster than the transistors' against the 20 % bound that
  the row sets (the crossings run on commit 54b594b).
- The open-loop gain at typical, 78.9 dB in the CI run on commit 42c265e (77.8 dB before the pair's
  n-well moved to vdd) against the 80 dB stretch row, after three recorded attempts; it is a stretch
  row, so it is printed as missed and gates nothing, and it is listed under a key of our own because
  signoff refuses a pending row under the row's key when nothing fails there.
- signoff's extraction writes no SA or SB (the reason starts with 'tool:'), and the stress bench
  stands in. Every row of the stress bench is met.
- Two parts of the plan are not built yet: the low-power mode (design review P4) and the whole
  driver drawn as one macro (the bias cell and the gain network are still schematics).

`signoff run signoff/driver.toml --release`, which holds the release bars and lets nothing stay open,
was run once on commit 0257481, before the core was redrawn and the model composed, and ended in
**SIGNOFF PASS** (32 of 32 rows, both planted faults then in the configuration caught). It has not
been run since. The crossings' listed row belongs to crossings/driver.toml, which the release run does
not include.
