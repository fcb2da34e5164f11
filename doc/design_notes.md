# Design notes

Failures met while taking the driver to its first cut, each with its cause and fix. Figures come from
single-bench runs at the corners named (`signoff sim`, or flat exploratory decks of the same circuit
before the schematics existed).

## Output stuck at the supply
The first closed-loop operating point put vout at 1.79 V. The inverting input was on M2, the pair device
whose drain is v1, so the loop had positive feedback. The inverting input now drives M1 on the mirror's
diode side: a rise on inn lifts v1, and the second stage inverts it.

## Current sources out of saturation at the top of the swing
With a 2 um unit finger the pfet current sources had a VDSAT of 0.25 V, which M7 cannot afford at
vout = 1.3 V and 1.62 V. The unit finger is now 5 um at L = 1 um (VDSAT 0.15 to 0.18 V), and M7's
margin at ss_hot is 138 mV.

## Open-loop gain short when fast and hot
With the pair at L = 1 um the gain was 63 dB at ff_hot, under the 66 dB row. The first stage gave only
25 to 31 dB: the low-VT pfet has a low intrinsic gain, and at ff_hot the pair's source falls to 0.87 V,
which squeezes M2 against v1. The pair went to L = 2 um, the mirror to 45/3 um and M6 to L = 0.75 um
(135 um wide, still at the mirror's W/L density), which gives 67.9 dB at ff_hot. In the exploratory
scans M6 at L = 0.5 um gave 3.2 dB less at ff_hot, and a narrower M6 (90/0.75 um) 2.6 dB less.

## Nulling resistor four times too large
With four Mz fingers Rz gm6 came out at 21.6 against a target near 8: the replica puts Mz only 30 to
50 mV above threshold, so its resistance is high. Mz now has ten fingers of M10's 2 um finger, and
Rz gm6 reads 7.0 to 10.0 over the three output levels at typical.

## Systematic offset from unequal lengths
Equal W/L current density does not give equal VGS between the mirror at L = 3 um and M6 at
L = 0.75 um: v1 sits about 40 mV above the mirror's gate. Divided by the first stage's gain this
leaves 0.5 to 1.1 mV of systematic input offset over the five corners (row `offset_nominal`), which we
accept.

## Settling measure refused a good edge
At ss_hot the settle bench's measure reported a 0.499 V step where the stimulus made 0.5 V, and refused
the run. ngspice had placed two points a femtosecond apart on one 5 ns input ramp, and the edge finder
split the ramp in two. Moves of the stimulus less than 100 ns apart are now one edge, sized 100 ns after
its last move.

## Zero and p2 from fitted transfer functions
The first measure of the zero against p2 fitted rational functions to the loop's AC data. The fits
placed pole-zero doublets where the model order allowed them and turned p2 and the Rz C1 pole into a
complex pair, so the result moved with the fitting band. The measure now solves the node equations of
the Miller stage at every frequency from four AC runs (see `lipzero/tracking.py`). On an exploratory
deck at typical it recovered gm6 within 0.2 % and Rz within 0.3 % of the operating-point values.

## Planted short lost a probe net
Shorting Mz by relabelling vc onto v1 removed the net vc that the loop bench reads, so the bench
crashed instead of failing its row. The planted fault now wires Mz's gate to vdd: Mz conducts fully,
Rz falls to a few hundred ohms, and the zero-tracking row reads 8.6 to 9.9 deg at typical.

## THD tolerance
The THD bench runs with reltol 1e-6 and 10 ns steps. On the transistor driver at typical it read
-98.08 dBc at reltol 1e-4, 1e-5, 1e-6 and 1e-7 alike, so the figure is limited by the circuit, not
by the tolerance. The same settings on a linear stand-in (`make thd-floor`) read -209.7 dBc.

## Resistor noise
We checked that the kit's res_high_po makes thermal noise in .noise. An exploratory deck of one
res_high_po_0p35 unit (L = 24 um) at typical, loaded by 1 pF, gave 20.29 nV/√Hz at 10 Hz, which is
4kTR for its 24.84 kΩ, so the noise bench counts the gain resistors.

## Benches that passed a dead driver
With every current source off (vbp on vdd) the supply bench read 20 uA, well inside its row, and the
noise, offset and headroom benches also gave figures. Each now checks that vout sits within 50 mV of the
level it asked for and prints no figure otherwise, so the row fails as not measured.

## Stale margins in the headroom loop
The headroom bench measures the three output levels in one loop, and a failed ngspice measure keeps
its old value, so a level whose measure failed could have printed the previous level's margins. Each
value is now reset to one that fails its row before every level; a measure moved past the end of the
run was seen to fail the rows.

## Gain margin when fast and hot
The first cut read 67.9 dB at ff_hot against the 66 dB row. At that corner the low-VT pair's source
falls to 0.88 V, M2 has 0.28 V across it, and its output conductance (3.3 uS) sets the first stage at
30.7 dB. The second stage is held near 37 dB by M6's short channel (14 uS) and the 75 kOhm feedback
network. No single size change gave more than 1.5 dB, so we combined several: the pair at 120/3 um,
the mirror at 60/4 um, the pfet source units at 10/2 um (M7's output resistance), and M6 at 240/0.75 um
in thirty 8 um fingers, whose lower VGS gives M2 another 30 mV. The worst corner now reads 72.3 dB
(ff_hot) and typical 77.8 dB.

The longer pair put about 0.9 pF of gate on the virtual ground, whose pole with Rin || Rf took
10 deg of phase margin (72.2 to 62.6 deg at ff_cold). A 0.2 pF MIM across Rf makes the divider flat
with frequency and brought it back to 71.5 deg. The wider M6 lowered p2 and the replica current fell
to one unit (5 uA), so M10 went to four 2 um fingers and Mz to twelve; the zero-tracking error is
3.8 deg at worst (ff_cold) and M12's margin rose from 79 to 135 mV at ss_cold. The Miller capacitor
is now four 15.5 um MIM units, since the kit's generator draws 30 um a side at most.

Figures from `signoff sim signoff/driver.toml BENCH` at all five corners on the schematic, with the
first cut's wire-load estimates.

## Three attempts at the 80 dB stretch row
Each attempt keeps every binding row in view; the stretch row gates nothing.

| Attempt | Change from the first cut | Typical | ff_hot | Cost |
|---|---|---|---|---|
| 1 (kept) | the sizes above | 77.8 dB | 72.3 dB | none; every row met |
| 2 | attempt 1 with the pair at 160/4 um, the mirror at 75/5 um and Cf at 13 um a side | 79.1 dB | 73.3 dB | phase margin 58.5 deg at ff_hot, UGB 8.6 MHz at ss_hot |
| 3 | attempt 2 with pfet units at 15/3 um and M6 at 320/1 um | 79.8 dB | 74.6 dB | phase margin 55.0 deg, zero-tracking error 7.9 deg, UGB 8.2 MHz |

The gain is set by the low-VT pair's intrinsic gain and by the 75 kOhm feedback network on the
second stage. Each step toward 80 dB adds gate capacitance on the virtual ground and on v1, which
costs the phase margin and the zero's tracking that bind at every corner. The stretch row stays
printed as missed at 77.8 dB.

## Wire loads against the extraction
The first cut's schematics carried estimated wire loads, which left pair, stage2 and comp once the
core was drawn. The extracted core (`signoff extract signoff/core.toml`, commit 52351e3) holds far
more on every net than we had estimated:

| Net | Estimate | Extracted | Largest parts |
|---|---|---|---|
| v1 | 20 fF | 72.6 fF | 27.5 fF to vss, 13.4 fF to vout (M6's own drain fringe), 10.7 fF to inp |
| vout | 50 fF | 215 fF | 93.6 fF to vc, in parallel with Cc (+5 %), 46.6 fF to vss |
| tail | 10 fF | 197 fF | 127 fF to vss, the junction of the pair's own n-well |
| vc | 10 fF | 107 fF | the same 93.6 fF to vout |

The tail's well junction is the price of tying the pair's well to its source, and sits on a node that
M5 drives with 25 µA. On the driver's rows the extraction moved the UGB at ss_hot from 9.69 to 9.42 MHz,
the phase margin at ff_hot from 68.7 to 68.4 deg, the zero-tracking error from 3.77 to 4.07 deg, and
the settling time at ss_hot from 311 to 343 ns (rising) and 299 to 331 ns (falling). Schematic figures
from `signoff sim signoff/driver.toml BENCH --schematic`; extracted ones from the CI run named in the
README.

## Matched fingers at the ends of their diffusions
Design review V1 and V2 found the mirror drawn as one diffusion A A B B B B A A, whose two ends both
belong to M3, and the replica devices M11 and M12 drawn as single fingers beside the 30-finger rows
of M6 and M7, with M10's fingers apart from Mz's. With the kit's stress terms on the drawn SA and SB
the systematic offset rose from 0.17 to 2.99 mV and the zero tracking at tt read 6.6 to 8.8 deg.
The core is now drawn so that every matched finger sits inside its diffusion with its partner's
context (see the README's layout section). The mirror is two swapped rows, D A A B B D over
D B B A A D, with dummies abutted on the vss end strips. M11's two fingers sit in M6's row and M12's
in M7's, each pair between two source strips, and a dummy is abutted at each row end. They were
first drawn in the middle of their rows and later moved to the fifth and sixth active places (see Zero
tracking under stress). Mz and M10 share no net, so they cannot share a diffusion. They are equal
two-finger units instead (vc|v1|vc for Mz, vz|vr|vz for M10), interleaved in one row. Putting v1
and vr on the middle strips keeps v1's junction area small.

The extraction carries no SA or SB, so the driver's benches on the redrawn core see its wiring but
not the stress. On the extracted core of commit 1f4b574 (`signoff sim signoff/driver.toml BENCH
--corner CORNER --samples 0`) they read:

| Bench | Corner | Figure |
|---|---|---|
| loop | tt | phase margin 72.9 to 76.5 deg, zero error 0.02 to 1.97 deg |
| loop | ff_hot | phase margin 68.4 to 72.2 deg, zero error 0.26 to 4.07 deg |
| function | tt | 3.46 mV |
| offset | tt | 0.17 mV |

The wire loads stayed close to those of the first drawing. Summed from the extracted core of the
`make signoff` run on commit 497e4ad (build/signoff/core/netlists/core.spice; the layout is that of
afe1d8a, with the replica pairs moved and Mz and M10 on 1 µm fingers):

| Net | Extracted | Largest parts |
|---|---|---|
| v1 | 71.1 fF | 26.0 fF to vss, 13.4 fF to vout (M6's own drain fringe), 10.1 fF to inp, 8.1 fF to tail |
| vout | 221 fF | 93.3 fF to vc, in parallel with Cc, 59.3 fF to vss, 27.3 fF to vbp, 24.3 fF to vdd |
| tail | 196 fF | 128 fF to vss (the pair's n-well junction), 20.9 fF to inn, 19.9 fF to inp |
| inn | 45.7 fF | 20.9 fF to tail, 10.8 fF to mirror, 8.0 fF to inp, 4.1 fF to vss |
| vc | 108 fF | 93.3 fF to vout, 6.2 fF to vss |

The planted fault replica_single_fingers draws M11 and M12 as single fingers again, east of their
rows. To leave room for it without moving anything else, MS sits over the east end of the M6 row and
the pfet well runs out past the east end of the M7 row. short_mz now cuts the vz bar at every
boundary between an
Mz unit and an M10 unit, and on the extracted core at tt the zero-tracking row reads 9.8 to 11.0 deg
under it.

## Mirror rows half a micron low
The row helper placed a diffusion by its centre, y + w / 2, and the mirror's finger width was given
as the integer 15, which Tcl divides to 7. Both mirror rows sat 0.5 µm below their planned place.
DRC and LVS passed, and the slip showed only when the diffusion extents were read back from the GDS.
Every division in the layout scripts is now by 2.0.

## Miller capacitor's top plates left open
LVS found the two columns of Cc's top plates apart from vc. The kit's generator joins the top plates
of each column by a metal-4 spine down the column's middle, and the vc bar ended at the columns'
edges in the gap between the two rows of units, where there is no metal 4. The bar now runs through
that gap across both spines.

## Planted pair fault wired to nothing
The v1 rail in the pair's channel started at a fixed place east of M1's outer drains, so the slipped
strip of pair_finger_on_v1 ended short of it. LVS failed on a floating drain, not on the v1 that the
patch describes. The rail now starts at the westmost v1 drain that the rows list, and the slipped
strip joins v1.

## Transfer error under mismatch on the extracted core
On the schematic the 30-sample transfer row read 15.8 mV at worst. On the extracted core it read
21.1 mV (sample 3) against 20 mV, and the offset sigma rose from 0.47 to 0.88 mV. The hand estimate
from the kit's threshold coefficients is about 0.9 mV (0.81 mV from the pair, 0.43 mV from the mirror
referred to the input), so the extracted figure is the credible one. Re-running the schematic's 30
samples with each pair device split into its eight fingers gave 0.80 mV, so the single nf = 8 instance
samples low in this netlist. We did not find out why. The larger part of the transfer error was the
resistors: one 0.35 um res_high_po unit has about 0.77 % sigma, which puts 4.7 mV sigma on a 0.5 V
peak. Rin and Rf are now 0.69 um units (L = 51.6 um, 24.8 kOhm), half the sigma, and the row reads
13.3 mV. The wider units did not move the phase margin or the noise measurably.

## Settling edge finder split a step
At tt on the extracted core the settle bench refused its run: the stimulus seemed to ask for a
0.499 V step. ngspice had put the first point of the 16 us input ramp 11 ps after the ramp began,
where the input had moved 0.54 mV, under the edge finder's 0.6 mV threshold, and the step was sized
from that point. An edge is now sized from the flat level before its first large move, and a pytest
case and a mutant cover it.

## Planted Mz fault after extraction
The first planted fault wired Mz's gate to vdd in the schematic alone. Once the core runs extracted,
that patch no longer reaches the simulation, and a schematic that differs from the layout fails the
extraction's match, which is a crash rather than a caught fault. The fault now cuts the vz bar
between Mz and M10 in the layout script and relabels M10's gate in the schematic to match, so LVS
still passes. M12's current then has no diode to flow into, Mz's gate rises to vdd, and the
zero-tracking row reads 8.2 to 12.8 deg at the five corners.

## Mutant check that could not fail
`make mutants` reported every break as caught while it could never have missed one. It copied the
code to a scratch folder and ran pytest there through the venv's interpreter by its relative path,
which does not exist from inside the copy, so each run failed to start and counted as caught. The
copy also ran the netlist tests, which fail without the built netlists. The script now makes the
interpreter's path absolute, runs only the measurement and model tests, and first checks that the
unbroken copy passes. All 22 earlier breaks were then caught for real. Later, two breaks of the model
lost their patterns when the code around them changed, and the script went on to test an unbroken
copy. It now reports a lost pattern as a miss of its own and tests nothing for it.

## Model phase margin 10 deg high
The first model, with the first stage as a plain transconductance, read the phase margin about 10 deg
high and the unity-gain frequency 16 to 18 % high at every corner, though its open loop matched the
transistors at 1 MHz. The first stage's transconductance from the loop bench's runs lags by 10.9 deg
at the 3.76 MHz crossover at tt and still has 98 % of its low-frequency size there, which is one pole
near 20 MHz (mostly the mirror). The model now has that delay as tau1, read from the lag at crossover,
and agrees within 0.2 deg on phase margin and 1.5 % on UGB.

## Model settled faster than the transistors
With the first stage's delay in, the model's 0.05 % settling was still 10 to 27 % shorter than the
settle bench's, worst at tt on the rising edge (199 ns against 272 ns). The transistor output has a
slow tail about 0.5 mV high after each edge that the model lacked. Most of it is the vbp line: the
output step couples into vbp (about 52 fF of effective coupling in the closed loop, mostly through
M7), vbp recovers through the bias diode with a 39 ns time constant, and M7's current follows it.
With vbp held by 1 uF in a copy of the settle deck, the transistors settled in 210 ns rising and
243 ns falling at tt, against 270 and 259 ns as built. The model now has the vbp line as one more
node (gbp, cbp, cbo and gm7 from two AC runs) and reads 245 ns at tt, and the error is 10 to 16 % at
the five corners. A first try measured the coupling with v1 and vout both held and found 712 fF,
which does not describe the closed loop, so the coupling is now taken from the loop's own vbp/vout.
What is left is the falling edge's undershoot after slewing, which the model does not have; the
model stays on the fast side at every corner, and the agreement row allows 20 %.

## Model THD at 100 kHz
The first THD sweep matched every amplitude spot check within 0.7 dB and the 1 and 10 kHz points
within 0.4 dB, but missed the 100 kHz spot checks by 5.9 dB at tt and 3.2 dB at ff_hot, reading low.
At 100 kHz the loop gain at the harmonics is about 20, so distortion that is not static starts to
show. Two candidates were tried on the tt parameters. The output's junction capacitance, which the
loop bench shows moving from 0.874 pF at 0.8 V to 0.932 pF at 1.3 V, moved the THD by less than
0.01 dB. The level dependence of the Miller stage did it: gm6 falls from 3.00 to 2.62 mS and Mz's
resistance from 4.44 to 3.51 kOhm as vout goes from 0.3 to 1.3 V, because both follow M6's current
and the replica's gate drive. With both as quadratics in vout (from the loop bench's three output
levels), and gm6's change applied only to v1's departure from its DC value so that the static fit
still holds, the model reads -88.0 dBc at 100 kHz against -85.3 dBc, and the 10 kHz figure moves by
0.1 dB. The same change brought the tt settling error from 10 % to 5 %.

## Settling agreement at the crossings
The model's settling row of our own allows 20 % against the settle bench. Three attempts moved the
worst case, each recorded above:

| Attempt | Worst at the five corners | Worst at the crossings |
|---|---|---|
| First stage's delay (tau1) | 26.8 % (tt) | not run |
| vbp line kicked through M7 | 15.7 % (ss_hot) | 21.3 % (ff_hot_rchigh) |
| gm6 and Mz following the output level | 15.3 % (ss_hot) | 20.1 % (ff_hot_rchigh) |
| the composed model (see Settling after the fits went), `make signoff` and `make crossings` on commit 497e4ad | 16.0 % (tt) | 20.2 % (ff_cold_rchigh), 19.8 % (ff_hot_rchigh) |
| the gain network and the first-stage changes, CI run on 42c265e and `make crossings` on 54b594b | 10.2 % (tt) | 25.4 % (ss_hot_rclow), 22.0 % (ff_hot_lv) |

What is left is the slow approach to the final value after slewing, which the model does not have,
so the crossing stays listed in `signoff/pending`.

## DC-transfer fit at the default tolerance
The first DC sweep of the closed loop, at ngspice's default reltol, scattered v(inn) by 21 to 28 nV
from point to point, and the fit's residual stalled near 28 nV from order 7 on, ten times the few nV
that the op-amp's harmonics need. The sweep now runs at the THD bench's tolerances (reltol 1e-6),
where the scatter is 3 to 4 pV, and the fit refuses a sweep whose own scatter is above 3 nV.

## Model solver stalled on an unlimited pull-up
With the pull-up limit set to 1 A (no limit), Radau at rtol 1e-11 did not finish a 10 kHz THD run
in minutes. The softplus clamp was written as i7 (softplus - 1), and at 1 A the rounding of that
difference put femtoamp jitter into the output node, which the step control kept chasing. The clamp
is now gm6 v1 plus a small correction term, and the same run takes about a second.

## Model broke under the tail fault
After gm6 was made to follow the output level, the planted tail fault crashed the model bench at
ff_hot instead of failing its row: the model's output stuck 20 mV above its start on a 0.5 V step.
Two faults met there. gm6's change was applied to all of v1's departure from its DC value, and while
M6 was cut off during slewing that departure was hundreds of millivolts, so the term sank tens of
microamps that no transistor can. And the slew fit had set the pull-up limit to 23 uA, barely above
the 19 uA that holding 1.3 V at DC needs, which left almost nothing to charge the load. The change
now acts on M6's clamped
current, and the pull-up limit is never under 1.5 times the static need. A first version of that
floor tested the wrong sign and set every corner's limit to the floor, which the model bench showed
at once as 1100 ns rising edges.

## Corner check and the command bench
`make corners` refused the model bench's runs at every corner because a command bench leaves no
run.sp. For a command bench it now checks signoff's header for the corner and that every deck the
command wrote includes that header and the cells.

## Crossings table lost on a failing row
When a row failed at the crossings, `make crossings` stopped after the sign-off and left
doc/crossings.md from the earlier run. The table is now written either way, and the target then
fails.

## Noise fit
The kit's flicker noise falls as about f^-0.84 rather than 1/f, so the white + 1/f fit of the
input-referred density, weighted alike in every decade, lands the white level at 55.3 nV/rtHz at tt
where the density at 1 MHz is 50.6 nV/rtHz. The model's integrated noise reads 6.2 to 6.7 % high.

## Stress bench against signoff's extracted runs
The stress bench rewrites signoff's cells before it simulates, so we checked that the rewrite changes
nothing but SA and SB. With `LIPZERO_STRESS_OFF=1` set, the bench still reads the layout and places
every gate, but writes the core's lines without SA and SB. At tt on commit 16938a4 it gave exactly
the figures of signoff's own benches, and its loop tables were byte for byte those of the loop bench.

| Figure | Own bench | Stress bench without SA and SB |
|---|---|---|
| function error_mv | 3.45956 | 3.45956 |
| offset vos_mv | 0.1702 | 0.1702 |
| loop pm_deg at vout 0.3, 0.8, 1.3 V | 76.506, 74.607, 72.896 | 76.5063, 74.6071, 72.8965 |
| loop zero_error_deg at vout 0.3, 0.8, 1.3 V | 1.749, 0.032, 1.980 | 1.7494, 0.0324101, 1.98047 |

The commands were `LIPZERO_STRESS_OFF=1 signoff sim signoff/driver.toml stress --corner tt --samples 0`
and `signoff sim signoff/driver.toml BENCH --corner tt --samples 0` for function, offset and loop (the
loop bench prints three decimals).

The values of sa and sb go on the netlist in microns, like w and l. The kit's models set
`.option scale=1u`, and ngspice scales sa and sb by it too: `sa=0.29u` reached BSIM4 as 2.9e-13 m.
A finger with sa = 2.75 and sb = 2.74, the saref and sbref of its bin, carries exactly the current of
one without SA and SB, which confirms the unit.

## Error measure read as an ngspice error
The first stress run stopped at the function deck with its own `error_peak = ...` measure line as
the reason. The model bench's Simulator took any log line that begins with "error" for an ngspice
error, and no deck of the model bench had a figure named so. The pattern now needs the word to end
there, so `Error: ...` lines still fail a run.

## Layout stress on the current core
With SA and SB from the GDS, the drawn core misses two of the stress rows at tt (commit 16938a4,
`signoff sim signoff/driver.toml stress --corner tt --samples 0`, 114 gates placed):

| Figure | Without stress | With stress | Row |
|---|---|---|---|
| Systematic offset | 0.17 mV | 2.86 mV | −1 to 1 mV, missed |
| Transfer error | 3.46 mV | 10.12 mV | ≤ 20 mV |
| Phase margin at vout 0.3, 0.8, 1.3 V | 76.5, 74.6, 72.9° | 68.4, 67.1, 65.9° | ≥ 60° |
| Zero tracking at vout 0.3, 0.8, 1.3 V | 1.75, 0.03, 1.98° | 6.63, 7.72, 9.07° | ≤ 5°, missed |
| Rz·gm6 at vout 0.3, 0.8, 1.3 V | 13.3, 11.1, 9.19 | 4.75, 4.08, 3.48 | |

The causes are the ones that the design review found (V1, V2). The mirror's end fingers are all M3
(SA = 0.29 µm at both ends, M4 sits 8.9 to 21.7 µm inside), and M11 and M12 are single fingers on
their own diffusion (SA = SB = 0.29 µm) beside 30-finger arrays. The redrawn core meets these rows
(see Zero tracking under stress).

## Zero tracking under stress
On the redrawn core with the replica pairs in the middle of their rows, the stress bench read a
zero-tracking error of 5.19 deg at ss_cold (vout = 0.3 V) and 4.99 deg at ff_cold (1.3 V), against
the 5 deg row. The matched groups were no longer the cause: with stress on every device but the
pfet current sources the errors moved by 0.04 deg. The pfet units of M5, M7 and M12 take their gate
from the bias cell's diode MB3, which is still a schematic and so sits at the models' reference
stress. The long M7 row is far less stressed than that reference, so M7 and M12 carry about a fifth
less current than on the schematic, p2 falls by about 10 % and the loop crossover rises by 2 to 3 %
(tt). The zero tracks p2, but the error at the crossover grows with fc/p2. With the pfet units
unstressed the errors came back to 3.67 and 4.23 deg.

Three attempts, each run with the stress bench at the five corners (`signoff sim
signoff/driver.toml stress --corner CORNER --samples 0`):

| Attempt | Change | Worst error, ss | Worst error, ff | Other effect |
|---|---|---|---|---|
| 1 | replica pairs moved to the fifth and sixth places of their rows, where the pair's mean of 1/SA + 1/SB is within 6 % of the row's (in the middle it was half) | 4.51 deg (ss_cold) | 5.39 deg (ff_cold) | M12 now carries M7's stress |
| 2 | Mz and M10 on 1 um fingers at L = 1.4 um, ten and four of them, which raises Mz's overdrive so that Rz follows v1 less over the swing | 4.25 deg | 4.15 deg | M12's margin at ss_cold fell to 34 mV against the 50 mV row |
| 3 | as 2 with twelve and six 1/1 um fingers | 4.38 deg (ss_cold, 0.3 V) | 4.60 deg (ff_cold, 1.3 V) | M12's margin 70 mV at ss_cold |

The third is kept. The unstressed zero-tracking error fell from 4.07 to 3.80 deg at worst on the
extracted core, and the stressed level span at tt from 4.9 to 3.9 deg. Because the bias cell's
stress is unknown
until it is drawn, MB3 should then be drawn in M7's context (for example its two fingers in the M7
row beside M12's), or the bench will show a shift of all pfet currents again.

## Probe label on a floating piece
The stress bench refused the core once the Mz and M10 units moved: a gate's source net carried no
label. The vr label sat at a fixed place east of the vr bus, which now ended short of it, so the
label named an island of metal 2. LVS still matched, since netgen pairs nets by their devices. The
label now sits on the bus.


## Model composed from its blocks
The first model fitted its output stage to the closed loop's DC transfer, its gm1 and go1 to the
open-loop bench and its noise to the noise bench, so three of its agreement rows compared it with the
runs that had set it. The composed model takes every law from a run of its block alone (see the
README), and the first run of it, on the loop bench's own gm1 and go1 and the capacitor's copy, read
at tt:

| Figure | Model | Transistors | Error |
|---|---|---|---|
| THD at 10 kHz | −100.59 dBc | −100.22 dBc | 0.37 dB |
| THD at 100 kHz | −89.18 dBc | −85.30 dBc | 3.88 dB |
| UGB | 9.67 MHz | 10.90 MHz | 11.3 % |
| Phase margin | 77.27° | 74.61° | 2.66° |

So the static laws compose the transfer on their own (the 10 kHz THD, and the gain to 0.0006 dB),
while the small-signal and 100 kHz rows missed. The notes below give each fix.

## The Miller capacitor's copy reads low
The loop bench measures a copy of the MIM array, 1.96 pF at tt. In place, with v1, vc and vout held
and each driven in turn (benches/model/miller.sp), vc couples 2.05 pF to vout: the top plate's wiring
adds 94 fF (Cw33 in the extraction). The old model's gm1, fitted to the open-loop bench, had taken
up this and M6's coupling below, and sat 8 % under the loop bench's gm1. The model and the loop
bench's element solve now
use the capacitance in place.

## M6 couples v1 and vout unlike each way
The first try with the in-place couplings treated M6's gate to drain as one capacitor of 342 fF, the
current into the vout holder per volt on v1. The loop bench's element solve then gave Y1 a real part
of −43 to −59 µS above 1 MHz and the UGB read 11.3 % low. Driving vout with v1 held gives only 72 fF
into v1: the 342 fF is mostly the channel's charge seen from the drain, which BSIM4 does not return
to the gate. The solve and the model now carry the two directions apart (cgd into v1, cdg into vout),
and at tt the UGB reads 0.9 % and the phase margin 0.29° from the transistors.

## THD at 100 kHz, three attempts
With the couplings fixed the 100 kHz THD was still 3.2 dB under the transistors' at tt (−88.5
against −85.3 dBc), with HD2 and HD3 both about 3 dB low, while every harmonic at 10 kHz agreed
within 0.5 dB and the open loop agreed within 0.3 % up to 3 MHz. The transistors' own v1 and vc held
the same harmonics as the model's (118 µV of HD2 on v1 in both), so the missing distortion entered
after v1. Three changes were tried:

| Attempt | HD2 at 100 kHz | HD3 at 100 kHz | THD error, tt |
|---|---|---|---|
| none (transistors: −86.23, −93.23 dBc) | −89.56 dBc | −95.84 dBc | 3.2 dB |
| 1. output stage's law to order 3 in v1 and 12 in vout (0.02 nA) | −89.57 dBc | −95.84 dBc | 3.2 dB |
| 2. M6's gate-drain capacitance against vout (72 fF at 0.8 V, 78 fF at 0.3 V), as a charge | −88.79 dBc | −93.64 dBc | 2.1 dB |
| 3. attempt 2 and Mz as a law of its own terminals (a DC run, v1 and vc held), in place of Rz following vout | −88.67 dBc | −93.56 dBc | 1.9 dB |

Attempts 2 and 3 are kept, and the law's order stays where its residual puts it. The gate-drain
charge matters because the 10 pF load makes the output swing 0.5 V while v1 moves millivolts, so a
few femtofarads of change carry harmonic current straight into v1, where 19 kΩ of closed-loop
transimpedance at 200 kHz turns 1 nA into 19 µV at vout. The row reads 1.9 dB at tt and 1.3 dB at
ff_hot. What is left is HD2, about 2.5 dB low at tt.

## Block runs that failed at ss_hot
The first run at ss_hot stopped twice. M6's couplings, read up to 1 MHz, drifted by 2.2 % there,
because vout kicks the vbp line, which moves the tail current and so the pair's current into the held
v1. They are now read up to 300 kHz, where the THD's harmonics are. Then M7's current with M6 off
could not be fitted to 0.5 nA at 1.33 V, where M7 nears its knee at 1.62 V, so it is fitted to 0.1 %
of its current, which is all that its use as the floor of the second stage needs.

## Settling after the fits went
The old model's tail current was fitted to the slew bench and settled within 15.3 % of the
transistors. The composed model takes the tail current from the pair's own plateau (24.5 µA at tt,
against 22.0 µA fitted before), slews 5 to 10 % faster than the transistors and settles 17.6, 14.7
and 18.0 % sooner at tt, ff_hot and ss_hot, inside the 20 % row. At ss_hot both sides agree to 1 mV
until 130 ns after the edge; after that the transistors' error decays with about 45 ns, which is the
vbp line's time constant there (42 ns), while the model's decays sooner although it has the line. We
tried Mz's large-signal law, which a wide sweep shows to be far from the triode law beyond 20 mV
(15 µA at most when v1 is its source, and rising as the square when vc is), blended onto the near
law: the settling moved by 1 %, so it was not kept.

## First stage at the 0.40 V common mode of gain −8
At gain −8 the reference sits at 0.40 V, and the pair's drains come 100 mV closer to its source than
at gain −2. With the pair's body on its source, the open-loop bench on the extracted core of commit
497e4ad, with vref moved and ideal resistors in the 1 : 8 ratio, read at ff_hot:

| Pair's body | vref 0.575 V | vref 0.5 V | vref 0.44 V | vref 0.40 V |
|---|---|---|---|---|
| on tail (source) | not run | 72.7 dB | 68.2 dB | 63.6 dB |
| on vdd | 78.2 dB | 77.9 dB | not run | 76.9 dB |

With the n-well on vdd, the body effect raises the pair's threshold, so the tail sits about 90 mV
higher (1.209 V against 1.118 V at ss_cold and vref = 0.40 V) and M1 and M2 keep their drain-source
voltage. The well moved to vdd in the schematic and in the layout (its ring now joins M5's vdd
strap), and the core still passes DRC and LVS, with the pair's end dummies still dropped. The tail
loses the same 90 mV at the top: M5's margin at ss_cold reads 185 mV at gain −2 (260 mV before),
and about 110 mV is left at gain −1, where vref is 0.575 V. The reverse-biased body also lowers the
pair's slope factor, so gm1 rose by about 8 % and the UGB with it (12.4 MHz at tt against 11.0). At
gain −2 the phase margin at ff_hot fell from 69.1 to 66.8 deg and the stressed zero tracking at
ff_cold rose from 4.60 to 4.88 deg against its 5 deg row (`signoff sim` of loop, headroom, openloop
and stress at single corners on the pair change).

This was later undone. The well on vdd is against the specification and cost the supply rejection
(below), so the well is back on the pair's source and the reference stays at 0.5 V at every code
(see The pair's well back on its source).

## Tail current after the body change
With the pair's body on vdd and the gain network in place, the stressed zero tracking at ff_cold
read 5.28 deg at vout = 1.3 V, against 4.94 deg with the body on tail. The zero less p2 phase is
read at the loop's crossover, and the body effect had raised gm1 and the crossover. On the stressed
netlist at ff_cold we tried the tail source M5 with 10 % less width (5.02 deg) and with L = 2.2 in
place of 2 (4.84 deg; 4.20 deg at ss_cold, the other end of the spread). M5 is now drawn at L = 2.2,
and the stress bench on the drawn core reads 4.96 deg at ff_cold. The tail current is 9 % lower, so
code 11's settling lost part of what the body change had given it (see below).

With the well back on its source the body no longer lifts gm1, and M5 is back at the bias unit's L =
2, now split into the code's tail units (see Tail units stepped with the code).

## Lead capacitors on a string that is never switched
The lead capacitors sit from vout to each tap and are never switched, so each one leads every code,
weighted by where its tap sits in the string: at code 01, CL00 counts 0.56 of its value and CL10
0.72. The plan's 0.8, 0.4, 0.2 and 0.1 pF gave code 01 the equivalent of 1.05 pF and halved its
closed-loop bandwidth. Nearly all the lead is therefore on CL00 (17 um, 0.59 pF), and CL01, CL10
and CL11 are 4 um (34 fF). At ff_hot CL00 at 15, 16 and 17 um gave code 00 61.6, 62.9 and 64.2 deg
before the first-stage changes, and code 01's settling at ss_hot 387, 410 and 434 ns.

## m on the kit's resistor cells
ngspice ignored `m` on instances of `sky130_fd_pr__res_high_po_2p85`: m = 2 read 1651 ohm where
826 ohm was meant, and put code 01's output 23 mV high on a stand-in network. It honours m on the
base `sky130_fd_pr__res_high_po`. Each half unit of the string is drawn as two units in parallel.

## Gain network as a two-port
The model bench checks that the network's two-port is reciprocal. With MOS switches in it the run
is 2.9e-6 non-reciprocal at tt, so the bound went from 1e-6 to 1e-4. It is a sanity check of our
own code, not a row.

## Code 11's settling, three attempts
At code 11 the loop crosses over at the op-amp's UGB over 9, about 1.2 MHz at ss_hot, and a 0.5 V
step settles to 0.05 % in 1208 ns against the 1000 ns row. The pair's body on vdd raised gm1 by
8 % and gave 1123 ns. A 0.3 pF lead capacitor on t11 raised the crossover by 4 % but gave 1292 ns,
because the lead also puts a pole in the ideal transfer, at 1/(2 pi Rf C). With the tail change
above the row reads 1207 ns at ss_hot and 1009 ns at ss_cold, and it stays in `signoff/pending`.
Meeting it would take about 20 % more gain-bandwidth at ss_hot, which code 00's phase margin and the
zero tracking at code 01 would then have to pay for.

The row is met now by a second tail set at code 11 alone (see Tail units stepped with the code).

## Gain error under mismatch at code 11, three attempts
The string's units are 2.85 x 13.24 um (37.7 um2, 1.65 kohm). From the kit's terms each unit
varies by 0.41 %, of which the contact head (6.3 % / sqrt(W) on 115 ohm) is as large as the body
(2.06 % / sqrt(W L) on 1538 ohm), so code 11's gain varies by 0.23 % and the worst of 30 samples at
tt reads −0.551 % with the op-amp's −0.12 %. Units of 5.73 x 27.86 um (160 um2) gave −0.302 %, but
the string's own capacitance took code 00's phase margin at ff_hot to 58.6 deg. A 20 um CL00 brought
code 00 back to 63.2 deg, but it leads code 01 too, and the stressed zero tracking at ff_cold then
read 5.51 deg. The 37.7 um2 units are kept and the row stays in `signoff/pending`.

The 160 um2 units are now built, with code 00 on three tail fingers to pay for their capacitance
(see String units and lead capacitors).

## Trapezoidal timestep at a code step
On a stand-in decoder with abstol 1e-13, ngspice lost its timestep at a code step ("trouble with
node vg0#branch"). The settle and gain-change decks use Gear, which on gain_net agrees with the
trapezoidal rule within 0.3 ns.

## Gain-change window
vref starts to move 2.5 ns before the code pins cross half their swing, so the first window's final
span caught the second change. The window now ends 20 ns before it.

## Gain change and the tap fault
The gain-change figures refuse a step that is not within 2 % of its size, so under the tap fault
(code 11's switch on t10, gain −4) the bench gave no value, and signoff counts no value as a crash
rather than a catch. The same deck is read a second time for the level vout settles to at each code,
however far it moved, and the fault is aimed at code 11's level (50 mV off under the fault).

## Supply rejection after the well moved to vdd
The printed supply rejection at 10 kHz fell from 91 to 101 dB (commit 497e4ad) to 60.5 to 64.3 dB
(CI run on commit 42c265e), against our own 60 dB. At tt the psrr deck of that run reads 62.4 dB,
and 89.7 dB when only the pair's body terminals are put back on tail in its netlist, so vdd ripple
now reaches the input through the pair's bodies. A chip that keeps vdd clean to this level, or a
later split of the pair's well onto its own quiet supply, would get it back.

The well is on the pair's source again, and our own row at 10 kHz is now 80 dB (see The pair's well
back on its source).

## Gain network block run
The model's network is fitted from a run of gain_net alone at each code. Four slips were met:
- At ss_cold and code 00 the tap switch's resistance moves about 12 % over ±10 mV, so a ±10 mV chord
  read 800.9 ohm against 797.7 ohm at AC and the fit refused it. The DC sweeps are now ±1 mV.
- Fitting the real and imaginary current balances together let the switch's small DC/AC difference
  leak into the capacitances (7 % at 100 kHz). The capacitances now come from the imaginary
  balances only, and the resistances are checked on the real ones.
- The DC leak check at 1e-6 of the port current refused ss_hot, where the switch junctions leak
  about 20 pA. It is now 1e-4.
- The string's capacitance is spread along its units and the model lumps it at the taps, which
  leaves 0.2 to 0.7 % of the capacitive currents at 1 MHz unexplained; the fit allows 2 %. With
  gain_net replaced by the fitted lumped network, the settle deck's step moved by 13 uV at most.

## Model block runs at code 11
At the 0.40 V common mode, before the pair's well moved to vdd, M2 ran out of drain headroom as inn
fell, and the pair's wide sweep reached only −22.0 of 25.1 uA at −0.4 V, still sloping, so the first
stage's fit refused codes 10 and 11 at ff_hot. The sweep now runs from −0.8 to +0.4 V. The 100 ohm
source drops 1.2 % at code 11, so the model's own 0.5 V step moved 0.4895 V and failed the settling
measure's step check; the model's own figures now make up the drop at the pin, as the swing bench
does. Tighter options (reltol 1e-9, vntol 1e-12) in the network deck stopped the ss_hot operating
point and were taken out.

## Slips in the sign-off wiring
- The pair's near fit in the model bench is held to 0.1 pA, and on the redrawn core it failed at
  0.126 pA: at ngspice's default abstol the current into the held v1 steps by up to 1 pA between
  sweep points. The stage runs now use reltol 1e-6, abstol 1e-15 and vntol 1e-9, and the residual
  is 0.03 pA.
- The mutant "thd window on the start-up" looked for `THD_START`, which the composed model's branch
  had replaced by `THD_SKIP`, and the run counted it as missed. The break now moves `THD_SKIP`, and
  it is caught.
- The per-code configurations were first of kind analog, where every row fails while bias and
  gain_net have no layout. They are of kind models, as the driver's is.
- An `include` key written after the `[models]` table was read as `models.include` and refused;
  it now stands before the table.
- The tail fault's patch no longer applied once M5 went to L = 2.2, and signoff reported it as an
  error rather than a catch. The patch was made again against the new pair sheet and layout.

## The pair's well back on its source
The pair's n-well had moved to vdd to give the first stage room at code 11's 0.40 V reference (see
First stage at the 0.40 V common mode of gain −8). The specification asks for the well on the pair's
source, and vdd then reached the input through the pair's bodies. The well is on tail again in
pair.sch and in the layout, where its n+ ring leaves M5's vdd strap and is stitched to tail on every
side. The reference stays at 0.5 V at every code instead, and each code's input window is centred
for it (0.35, 0.35, 0.425 and 0.4625 V), so the pair never leaves the specification's common mode.
M5 went back to the bias unit's L = 2. The supply rejection at 10 kHz read 89.0 to 96.0 dB over the
five corners in the make signoff run on commit c3f6b38 (93.5 dB at tt on the schematic), and our own
row there now binds at 80 dB.

## Tail units stepped with the code
With one tail for every code the loop's crossover spans 4.5 times between code 00 (β = 1/2) and code
11 (β = 1/9), so code 00 had too little phase margin and code 11 settled in 1207 ns at ss_hot. The
tail is now ten fingers of the bias unit's 10/2 µm finger in one row: M5 (three, on vbp), M5A (two)
and M5B (five). gain_net's decoder takes M5A's gate line to vbp from code 01 up and M5B's at code 11
alone, each through a transmission gate, and parks it at vdd otherwise, so no switch sits in series
with the tail. Code 01 keeps its five fingers. On the schematic (signoff sim of the per-code benches
at tt) code 00 on three fingers draws 193 µA, codes 01 and 10 about 203 µA and code 11 on ten
fingers 227 µA.

Code 11 settles in 661 and 667 ns at ss_hot on the extracted core (make signoff on commit c3f6b38),
against 1207 and 1214 ns before. The systematic offset moves with the tail, because the mirror's
diode M3 carries the code's current while M4's drain sits at M6's VGS: −0.67 mV at code 11 and
ff_hot, against our own ±1 mV row at every code.

## String units and lead capacitors
The string's units went from 2.85 × 13.24 µm to 5.73 × 27.86 µm (160 µm²), which reads 1650.8 Ω at
tt against 1651.3 Ω for the old unit. Code 11's gain error in the worst of 30 mismatch samples went
from −0.520 % (old units on the new tails, schematic) to −0.306 % (schematic) and −0.346 % on the
extracted core (make signoff on commit c3f6b38). The wider units carry four times the capacitance,
and CL00 leads every code, so the lead on t00 was stepped down with code 00 on its three fingers,
each step run with the per-code loop bench at ff_hot on the schematic (least of the three levels):

| CL00 | Code 00 phase margin, ff_hot | Code 01 phase margin, ff_hot |
|---|---|---|
| 17 µm | 64.74° | 66.82° |
| 16 µm | 63.58° | not run |
| 15 µm | 62.42° | 64.77° |
| 14 µm | 61.30° | not run |
| 13 µm | 60.21° | not run |

15 µm (about 0.46 pF) is kept, the smallest that leaves code 00 two degrees for the extraction.
Raising the estimate of inn's wiring from 20 to 60 fF took 0.6° more. Code 11 then settled in 624
and 633 ns at ss_hot on the schematic, and code 01's worst zero tracking over the five corners was
3.46°.

## The string's own capacitance in the network fit
With the wider units the model bench refused code 11 at ss_hot: the network fit left 2.76 % of the
capacitive currents unexplained, against its 2 % bound (1.1 % at code 01 and tt). The fit lumped the
string's capacitance at the taps. A chain of equal units, each the kit's π with half its capacitance
at each head, acts on its two ends to first order as a capacitance to ground at each end and a
negative capacitance across it (−0.16 of the chain's capacitance for five units), which grounded
lumps cannot give, and the residue grew with the units' area. The fit now has one unknown for the
string, its capacitance per unit, spread over each segment as the chain gives it
(segment_capacitance), with the half units at their segments' vout ends, and the model carries the
same charges. The misfit fell to 1e-4, with 15 to 22 fF a unit, leads of 34 to 40 fF and 459 to 518
fF, and 3 to 6 fF of switch on each tap. The model's rising step at ff_cold moved from 184 to 265 ns
against the transistors' 272 ns. The first segment's capacitance across it is taken to a held vin in
the model, which is exact for the loop and leaves out a few femtofarads of feed from the input.

## Replica in mirror places
The review asked for M11 and M12 in mirror places about M6's and M7's centroids, each finger at its
row's mean stress. M11 and M12 were one unit of two fingers each, and a lone finger cannot sit in a
shared diffusion without giving its neighbour its drain net, so a mirrored pair of single fingers
fails LVS. A single unit in the middle of the row has its reference's centroid but about half the
row's mean 1/SA + 1/SB, which read 4.43° of stressed zero tracking at ss_cold against 3.96°. The
replica is therefore doubled: M12 and M11 are two units of two fingers each and M10 twelve fingers,
so every density is unchanged and the replica carries 20 µA. The units sit at the fifth and sixth
fingers from each end of their rows, which puts M11's centroid on M6's and M12's on M7's (0.000 µm
apart in the GDS). A unit can only start on a source strip, and those places read 6 % (M11) and 9 %
(M12) under their rows' mean stress; the next places would be 42 % over. The stress bench then read
4.62° at ff_cold, 3.22° at ss_cold, 2.05° at tt, 3.02° at ss_hot and 4.26° at ff_hot (signoff sim of
stress at each corner on the drawn core).

## Gain change read at the pins
The first cut of the gain change drove vin at the pin, because the 100 Ω source takes about 5 mV off
code 11's level. Benches feed their signals through a source resistance, so the source is back, and
the measure reads each code's ideal level at the pins, (1 + G) vref − G vin. At ff_hot the step then
came 2.3 % short of the pins' step (0.337 V against 0.345 V) and the figure was refused: the
op-amp's offset moves with the code's tail (+0.85 mV at code 00, −0.69 mV at code 11) and enters
vout with gain 1 + G. The settling figures now take their step from the string's own levels, (1 + G)
inn − G vin with inn the op-amp's inverting input, which leave out the offset and the op-amp's gain.
The level rows still read vout against the pins' levels (6.2 mV at code 11 and ff_hot), and the
pins' step must be the codes' 0.35 V within 2 %.

## Planted tail faults
The tail fault used to draw M5 with one finger in place of five. With the tail split into sets, a
row drawn with 2 µm fingers in place of 10 µm left the model's own settling at code 01 at 826 and
847 ns at ss_hot on the schematic, inside the 1 µs row, and 1 µm fingers shorted vbp to vdd in the
drawing, which the extraction refused. The fault now draws the row with one finger of each set,
three fingers in place of ten at code 11, where the model's own settling read 1536 ns at ss_hot, and
it sits in code 11's configuration. The fault that decodes M5B from code 10's select line left code
11 on five fingers and settled in 1030 and 1038 ns at ss_hot on the schematic, so it is aimed at
code 11's settle row. Halving Cc was tried as a slip for the model to see, but the model bench
stopped on it (the Miller stage's c2 came out negative), as the review found for real design
changes.

## Code 01 measured twice
The per-code configuration ran at code 01 too and measured the same figures as the driver's benches
with slightly different decks (transfer error 3.10 against 3.83 mV, settling 399 against 400 ns).
The per-code configuration now runs at codes 00, 10 and 11, and code 01's gain-error rows, which the
driver's benches did not measure, moved into the driver's configuration. The README's gain-code
table names the driver bench that gives each figure at code 01.

## Settling agreement after the first-stage changes

With the pair's well back on its source, the split tail and the wider string, the model's settling
agreement read 20.09 % at ff_cold against its 20 % bound (19.5 % at ff_hot, 6.3 % at both before).
Two attempts were run at ff_cold: the string's own capacitance unit by unit (see The string's own
capacitance in the network fit), which brought the model's rising edge from 184 to 265 ns against
the transistors' 272 ns but left the falling edge at 219 ns against 275 ns, and the pair's wide
sweep to 0.8 V either side, which left the tail current at 24.9 µA and the row at 20.09 %. The
earlier attempts on the same figure are under Settling agreement at the crossings.

A run of the model bench's slew deck at ff_cold with the tail, the mirror node, v1 and inn saved
(outside sign-off, on the same extracted netlist) shows why. While vout falls, M1 is off, yet the
mirror node comes down only from 0.619 to 0.544 V in the 100 ns of the edge, so M4 goes on sinking
current from v1 and less of the tail current reaches Cc: the transistors slew at 11.2 V/µs against
the model's 12.4. On the rising edge the tail node, which now carries the pair's well, moves 0.2 V
down and back. The model's first stage has neither node, so the row stays on the pending list until
the first stage's transient block run, with its tail and mirror nodes as states, is built.

## The pair's wide sweep at code 11's tail
The model bench stopped at code 11 and ff_hot in the make signoff run on commit c3f6b38: "the wide
sweep does not reach both plateaus". With ten tail fingers the pair's current was still rising at
the sweep's +0.4 V end (47.1 µA at 0.3 V, 49.8 µA at 0.4 V, 27 µA/V against the 5 % of gm1 that the
fit allows), because twice the tail needs √2 more input to level off. The sweep now runs 0.8 V
either side of the centre, and code 11 fits at every corner.

## Probes of vbp after it became a port
Once ota took vbp as a port, for gain_net's tail gates, the headroom decks and the bias-line block
run still probed xdut.xota.vbp and xota.vbp. ngspice made those new, empty nodes, and the headroom
deck's operating point failed on a singular matrix at vbp. The probes now name the driver's and the
deck's own vbp.

## Mutant patterns moved by the change
The mutant run on commit e060f18 counted two breaks as missed because their patterns were gone: the
model's tap-capacitance check and the fit's lead sign at a tap, both lines that the string's own
capacitance had changed. The patterns now follow the lines, and both breaks were caught when run
alone on the same cases.

## Supply deck written twice
The per-code supply bench was first a copy of the driver's supply deck with the code's pins and
centres. The driver's deck now takes the code's settings itself, as its offset deck does, and serves
both configurations; at code 01 and tt it reads 212.8 µA as before.
