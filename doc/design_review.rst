Design review
=============

The plan was reviewed before design work by working concrete cases through it at the worst corners.
Each finding below held for the plan. The last column names the bench, row or test of this project
that covers it now. Every driver row now runs on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 input pair at a 0.5 V common mode puts its source above a 1.62 V supply when slow
       and cold, so the tail collapses.
     - serious
     - Input pair is pfet_01v8_lvt with its n-well on its common source (tail), in schematic and
       layout; the load mirror runs at low current density so the pair stays saturated when fast and
       hot. The reference stays at 0.5 V at every gain code, so the pair never leaves this common mode.
     - headroom bench, rows ``margin_m5``, ``margin_m1``, ``margin_m2`` at five corners; rows
       ``dc_gain``, ``ugb``, ``function``
   * - R2
     - M6 at the mirror's length puts about 2 pF on v1 and the zero misses p2.
     - serious
     - M6 is short (L = 0.75 um, see the design notes for why not 0.5 um) at the mirror's W/L current
       density; Rz gm6 follows the full p2 expression.
     - rows ``ugb`` and ``phase_margin``; row ``zero_tracking``, which also reports the measured C1
   * - R3
     - The UGB margin at ss_hot was overstated (8.65 MHz at best).
     - moderate
     - Tail at 25 uA, aiming at 10 MHz or more at ss_hot.
     - row ``ugb`` at ss_hot
   * - R4
     - The rising edge is limited by M7, not by the tail, so the two edges slew differently.
     - moderate
     - I7 = 150 uA; the settle bench steps to both ends of the swing; the model treats the edges apart.
     - rows ``settle_rise`` and ``settle_fall``; the model fits the tail and pull-up limits to each
       edge's slew rate, rows ``model_own_settle_rise`` and ``model_own_settle_fall``
   * - R5
     - Wake-up and settling measures read about zero on a dead output or one that never sleeps.
     - moderate
     - The measures refuse a step that is not 0.5 V within 2 %, an output that ends outside its band,
       an output that never slept and one that never woke.
     - pytest ``test_settling.py`` (dead output, short step, unsettled output) and ``test_wakeup.py``
       (never wakes, never sleeps, still moving)
   * - R6
     - The replica stack leaves M12 no room when slow and cold, so Rz rises by 30 % or more.
     - serious
     - M6 and M11 at the mirror's low density, M10 at W/L = 10; no isolated p-well was needed.
     - row ``margin_m12`` (tightest at ss_cold)
   * - R7
     - Rz misses its target through model bins and through I6 falling at vout = 1.3 V.
     - moderate
     - M11 is one finger of M6 and Mz ten fingers of M10; the loop is judged at three output levels.
     - rows ``phase_margin`` and ``zero_tracking`` at 0.3, 0.8 and 1.3 V
   * - R8
     - The planned typical gain missed the 80 dB stretch row.
     - moderate
     - Pair at L = 2 um, mirror at L = 3 um, M6 at L = 0.75 um. The stretch row is still missed
       (see the README); the binding 66 dB row is met.
     - rows ``dc_gain`` and ``dc_gain_stretch``
   * - R9
     - The CI time estimate left out the costliest runs.
     - moderate
     - The whole sign-off, offset samples and the planted fault included, is timed in CI.
     - the CI run's duration in the README
   * - S1
     - With Mz shorted (Rz = 0) the phase margin, UGB and settling rows all stay met, so a dead or
       badly tracking replica would pass sign-off.
     - serious
     - A binding row of our own holds the phase of the zero less that of p2 at loop crossover to 5 deg
       at every corner and output level. A planted fault cuts the vz bar between Mz and M10 in the
       layout and the schematic alike, so M12 pulls Mz's gate to vdd.
     - row ``zero_tracking``; fault ``shorted_mz``

S1 came from a second review of the plan. It was checked on a copy of the driver with Mz's drain
relabelled onto v1, by ``signoff run --only spec`` before the new row existed: the phase margin stayed
at 64.6 deg or more, the UGB at 9.34 MHz or more and settling at 232 ns or less at all five corners.

Review of the first cut
-----------------------

The first cut was read as built, with a clean-clone CI run and the crossings. Its findings went to
the stage that closed the corners and drew the core.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The DC gain read 67.9 dB at ff_hot, 1.9 dB above its row before mismatch and layout.
     - serious
     - Pair at 120/3 um, mirror at 60/4 um, pfet source units at 10/2 um, M6 at 240/0.75 um, and a
       0.2 pF MIM across Rf for the pair's larger input capacitance. 72.3 dB at ff_hot on the
       extracted core. Three recorded attempts at 80 dB reached 79.8 dB only by missing binding rows.
     - row ``dc_gain`` at ff_hot; ``dc_gain_stretch`` printed; attempts in the design notes
   * - D2
     - Only the offset was sampled for mismatch, though the zero's tracking and the -2 transfer rest
       on matched devices.
     - moderate
     - Rows of our own with 30 fixed-seed samples at typical. The transfer row failed on the
       extracted core, so the gain resistors went to 0.69 um units.
     - rows ``zero_tracking_mismatch``, ``phase_margin_mismatch``, ``transfer_mismatch``
   * - D3
     - No bench read the current with pd high.
     - moderate
     - A bench with the bias input fed from its own source; the README states what the ibias pin
       does in power-down.
     - row ``powerdown_current`` at five corners
   * - D4
     - Probed nets must survive extraction.
     - serious
     - See L1.
     - see L1
   * - D5
     - The Miller capacitor was one 31 um square, larger than the generator draws.
     - moderate
     - Four equal 15.5 um units in the schematic and the layout.
     - the core's LVS in ``signoff/core.toml``
   * - D6
     - Estimated wire loads cannot stay in drawn cells.
     - moderate
     - Removed from pair, stage2 and comp; the extracted capacitance of v1, vout, tail and vc is
       recorded against the estimates.
     - the core's LVS; the design notes

Review of the layout and model plan
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The headroom and loop benches probed nets inside pair and comp, which the flat extraction
       renames, so the runs would be void.
     - serious
     - tail and mirror are ports of pair, vc, vz and vr ports of comp, all nets of core, labelled in
       the layout's top cell and probed as xdut.xota.xcore.tail and the like.
     - headroom and loop benches on the extracted core at five corners; ``make corners`` checks that
       every run holds the extraction
   * - L2
     - A static nonlinearity placed after the dominant pole overstates the 10 kHz THD by 10 dB or more.
     - serious
     - The model solves the Miller stage's node equations (v1, vc, vout, with the first stage's delay
       and the -2 network's inn node) and carries the output nonlinearity as a current at the output
       node, inside the Miller loop. It matches the transistors within 0.34 dB at every corner.
     - row ``model_thd`` at five corners; the sweeps' spot checks at 1, 10 and 100 kHz; pytest
       ``test_cubic_inside_known_loop_gives_analytic_hd3``
   * - L3
     - A polynomial fit that reaches the knees of M6 and M7 moves the THD by 10 dB or more.
     - serious
     - The op-amp's input is fitted as a function of its output over 0.27 to 1.33 V in scaled
       variables, the order chosen as the lowest whose residual reaches 3 nV or twice the sweep's
       own scatter. The 1.2 Vpp sweep points use a second fit over 0.17 to 1.43 V.
     - row ``model_thd``; printed row ``model_fit_residual`` (2.3 nV at most); the amplitude sweep's
       spot checks at 0.2, 1.0 and 1.2 Vpp
   * - L4
     - A difference row cannot catch a circuit slip that the model follows.
     - serious
     - Binding rows of our own on the model's own THD, settling on each edge and phase margin, and
       a planted fault that draws the tail row with one finger of each set (M5, M5A, M5B), in the
       layout and the schematic alike. The model's block runs see the weaker first stage, and its
       rising-edge settling at code 11 reads 1005 to 1536 ns at the five corners, all over 1000 ns.
     - rows ``model_own_thd``, ``model_own_settle_rise``, ``model_own_settle_fall``,
       ``model_own_phase_margin`` at every code; fault ``tail_one_finger_each`` in code 11's
       configuration
   * - L5
     - Dummies that share a drain's diffusion stay in LVS, and dummies on v1 load it.
     - moderate
     - Every dummy sits on its own diffusion with all terminals on tail (pair) or vss (mirror); no
       dummy touches v1.
     - the core's LVS; row ``zero_tracking`` on the extracted core

The layout fault ``pair_finger_on_v1`` wires the drain strip of two M1 fingers to v1, and the core's
LVS refuses it.

The rows and the fault named for L2 to L4 were run in the ``make signoff`` run on commit 64188bc,
where every one was met and the tail fault of that design (M5 with one finger in place of five) was
caught, and the spot checks in ``make sweeps`` from that run (see doc/thd_sweeps.csv). The rows run in
every CI run, and ``tail_one_finger_each`` was caught in the ``make signoff`` run on commit 1fee7f3.

Review of the drawn core and the error model
--------------------------------------------

The signed-off driver was read as built, and its drawn fingers were rerun with their stress. Its
findings changed some fixes above: the replica sizes of R6 and R7 (M11 is now two units of two
fingers in M6's row, mirrored about its centre, and Mz and M10 are 12 fingers each of 1 µm), the fitted output stage of L3 (now a law from
the second stage's own run) and the separate-diffusion dummies of L5 (now abutted on their row's
source strip, which signoff still drops). The figures in the last column are from the
``make signoff`` run on commit 497e4ad, where both configurations ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The mirror's diffusion ends all belong to M3, which puts about 3 mV of systematic offset on
       the driver once the kit's stress terms see the drawn SA and SB.
     - serious
     - The mirror is two swapped rows, D A A B B D over D B B A A D, with dummies abutted on the
       vss end strips, every terminal of each on vss.
     - stress bench, rows ``stress_offset`` (0.070 mV at most) and ``stress_transfer`` (4.40 mV at
       most) at five corners
   * - V2
     - M11 and M12 are single fingers beside their 30-finger rows and M10 sits apart from Mz, so with
       stress the zero tracking reads 6.6 to 8.8° at tt.
     - serious
     - M11's fingers inside M6's row and M12's inside M7's, at the places nearest the row's mean
       stress; since G4 each is two units of two fingers in mirror places about its reference's
       centroid. Mz and M10 as equal two-finger units of 1 µm interleaved in one row; dummies
       abutted at the row ends.
     - stress bench, rows ``stress_zero_tracking`` (4.62° at most, ff_cold) and
       ``stress_phase_margin`` (65.1° at least) at five corners and three output levels; fault
       ``replica_single_fingers``, caught by ``stress_zero_tracking`` (up to 9.49°), in the ``make
       signoff`` run on commit 1fee7f3
   * - V3
     - signoff's extraction writes no SA or SB, so no extracted run sees layout stress.
     - serious
     - The command bench ``stress`` reads each gate's SA and SB from the GDS with KLayout, writes
       them onto the extracted fingers and runs the offset, function and loop decks at the corner.
       It fails on a gate outside any diffusion and on a finger count that differs from the
       extraction's.
     - pending row ``stress_extraction`` (reason starting with ``tool:``); the stress rows above;
       pytest ``test_stress_layout.py`` and ``test_stress_placement.py``; without SA and SB the
       bench gave signoff's figures exactly (design notes, Stress bench against signoff's
       extracted runs)
   * - V4
     - The model's THD agreement held by construction: its output stage was fitted to the closed
       loop's DC transfer.
     - serious
     - The output-stage law comes from the second stage alone (v1 driven, vout loaded by the
       network's resistance) and the first stage's limit and curvature from the pair alone; no law
       comes from a whole-driver run.
     - row ``model_thd`` (0.09 dB at most) at five corners; row ``model_thd_100k`` (1.82 dB at tt,
       1.19 dB at ff_hot)
   * - V5
     - gm1 and go1 were fitted to the open-loop bench that the gain and UGB rows compare with.
     - serious
     - gm1, go1, C1 and the first stage's delay are the loop bench's block values, with the Miller
       capacitor and M6's couplings measured in place.
     - rows ``model_gain_agreement`` (0.0016 dB), ``model_ugb_agreement`` (1.94 %),
       ``model_pm_agreement`` (0.55°), bounds unchanged
   * - V6
     - The noise row compared a fit with the run it was fitted to.
     - serious
     - The density is the op-amp's own .noise run (white and flicker with a free slope) and 4kTR of
       each resistor unit and the source through the noise gain.
     - row ``model_noise_agreement`` (0.37 % at most); pytest noise tests in ``test_model.py``
   * - V7
     - vout joined M6 and M7 only through the Miller capacitor's bottom plate.
     - moderate
     - A metal vout bus joins the M6 and M7 drains, and the capacitor is tapped off it.
     - the core's DRC and LVS (``signoff/core.toml``)
   * - V8
     - The core's ports sat inside it and the pair's well had no substrate ring.
     - moderate
     - Ports on the outline, inn on the west edge nearer vout, a p+ ring round the pair's well.
     - the core's DRC and LVS; the ports table in the README; inn's extracted 45.7 fF in the design
       notes
   * - V9
     - Some tests took their answers from the code under test.
     - moderate
     - Known answers from closed forms: a two-pole loop's phase margin, first-stage and slew fits
       that recover the parameters of synthetic curves, and THD records that start with a start-up
       transient.
     - pytest ``test_phase_margin_of_two_pole_loop``, ``test_first_stage_recovers_a_tanh_pair``,
       ``test_slew_rates_of_each_edge``, ``test_thd_window_skips_the_start_up``,
       ``test_thd_figure_skips_the_start_up``; ``make mutants``
   * - V10
     - The model's equations were written three times.
     - moderate
     - One function of named branch currents and one of node charges; the Jacobian and every
       small-signal response are taken from them by complex step; every parameter has a unit.
     - pytest ``test_jacobian_is_the_derivative_of_the_currents`` and the model's known-answer tests
   * - V11
     - Three leaf schematics were written by a script.
     - moderate
     - bias, pair and stage2 are drawn xschem sheets with wires; the writer is gone.
     - the netlists' tests and the core's LVS

Review of the programmable-gain and low-power plan
--------------------------------------------------

The gain codes are built (−1, −2, −4, −8 by g1 g0); the low-power mode is not built yet. The rows
named below are those of ``signoff/codes.toml`` (one run a code, ``-D code=NN``) and
``signoff/gain_change.toml``, from the ``make signoff`` run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At code 11 the 0.40 V common mode costs the first stage its gain: A0 63.6 dB at ff_hot.
     - serious
     - The reference stays at 0.5 V at every code and each code's input window is centred for it
       (0.35, 0.35, 0.425 and 0.4625 V), so the pair keeps one common mode. The well stays on the
       pair's source (an earlier fix moved it to vdd, see G1).
     - rows ``dc_gain``, ``thd``, ``gain_error`` and ``margin_m1``, ``margin_m2`` at every code and
       corner
   * - P2
     - The bench's 100 Ω source enters the gain at high codes.
     - serious
     - The per-code transfer and gain-error rows measure from the vin pin; the datasheet lists the
       input resistance of each code.
     - rows ``transfer`` and ``gain_error`` (from the vin and vref pins) at every code
   * - P3
     - One small lead capacitor leaves code 00 short of phase margin.
     - serious
     - The lead capacitors are never switched and each leads every code, so nearly all the lead sits
       on t00 (15 um, about 0.46 pF) and the other taps carry 34 fF; code 00 also runs on three of
       the five tail fingers (Q1).
     - row ``phase_margin`` at three levels of each code's swing
   * - P4
     - The low-power supply row could not pass as planned.
     - serious
     - Not built: the plan replaced the quarter-current mode by duty-cycled operation, which is not
       built yet.
     - none yet
   * - P5
     - A gain change at the input's centre cannot fail.
     - serious
     - vin at 0.45 V with vref held at 0.5 V, so vout is 0.55 V at code 00 and 0.90 V at code 11;
       each settling figure is refused unless vout moves within 2 % of the step that the vin and vref
       pins ask for, which must itself be the codes' 0.35 V within 2 %, and ends in the band.
     - rows ``change_to_11``, ``change_to_00``, ``level_11``, ``level_00``; pytest
       ``test_gain_change_refuses_a_stuck_code``; fault ``tap_neighbour`` caught by ``level_11``

Review of the gain codes, and of the repair plan
------------------------------------------------

The rows named below are those of ``signoff/driver.toml`` (code 01), ``signoff/codes.toml`` (codes
00, 10 and 11, ``-D code=NN``), ``signoff/gain_change.toml`` and ``signoff/core.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The pair's n-well sat on vdd, which the specification rules out, and the supply rejection at
       10 kHz fell to 60.5 to 64.3 dB.
     - serious
     - The well is back on tail in ``pair.sch`` and in the layout (its ring leaves M5's vdd strap and
       is stitched to tail). The reference stays at 0.5 V at every code, with each code's input
       window centred for it.
     - the pair's ports and bodies in ``tests/test_netlists.py``; the core's LVS; row ``psrr_10k`` at
       80 dB, with ``psrr_1k`` and ``psrr_100k`` printed; rows ``dc_gain`` at every code
   * - G2
     - Code 11 settled in 1207 and 1214 ns at ss_hot, over its 1 µs row.
     - serious
     - The tail is split into units of the bias unit's finger: M5 (three, always on), M5A (two, on
       from code 01 up) and M5B (five, on at code 11). gain_net's decoder gates M5A and M5B between
       vbp and vdd through transmission gates, with no switch in series with the tail.
     - rows ``settle_rise`` and ``settle_fall`` at code 11; fault ``tail_wrong_code`` (M5B decoded
       from code 10's select line) caught by code 11's ``settle_rise``
   * - G3
     - Code 11's gain error read −0.551 % in the worst of 30 mismatch samples against 0.5 %.
     - serious
     - String units of 5.73 × 27.86 µm (160 µm², the same 1.65 kΩ).
     - row ``gain_error_mismatch`` at every code (code 01's in the driver's configuration)
   * - G4
     - With stress the zero tracking read 4.96° at ff_cold; M11's and M12's centroids sat 12.2 and
       26.9 µm from their reference devices'.
     - serious
     - M11 and M12 are two units each (the replica doubled to 20 µA, with M10 at twelve fingers, so
       every density stays), placed in mirror positions about M6's and M7's centroids at the rows'
       mean stress. MB3's move into M7's row comes with the drawn macro.
     - the stress bench's rows at five corners
   * - G5
     - The pair's end dummies sat on their own diffusions off pitch, and its rings reached their nets
       through single contacts.
     - moderate
     - Each pair row ends in tail strips with a dummy finger abutted on pitch; the n+ ring is stitched
       to tail and the p+ ring to vss on every side.
     - the core's DRC and LVS; the stress bench
   * - G10
     - Code 01's figures were measured twice with two values, and CI took 1165 to 1543 s.
     - serious
     - ``signoff/codes.toml`` runs at codes 00, 10 and 11 only; code 01's gain-error rows moved into
       the driver's configuration, and every other figure at code 01 comes from the driver's benches.
     - the README's table of which bench gives each figure, and its time of the clean-clone CI run
   * - Q1
     - 160 µm² string units took code 00's phase margin at ff_hot to 58.6°.
     - serious
     - Code 00 runs on M5's three fingers; the lead on t00 is 15 µm (0.46 pF) where 17 µm was.
     - row ``phase_margin`` at code 00, three levels, every corner

