Design review
=============

The plan (architecture, budgets, trim procedure) was reviewed twice before and
during the first build, each time by reading the requirements and the plan
only. Each finding below was worked through a concrete failing case. The fix
is the one now in the design; the last column names the test or run that
covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - The 1.2 V trim register drives code and select pins of an hv circuit at
       3.3 V: bits read wrongly, static current, the test mux cannot open.
     - high
     - lk_lshift (VDDD to VDD) on all seven lines; outputs low while VDDD is 0 V.
     - lshift and powerup benches (project rows); every deck drives the pins at
       VDDD through 1 kOhm.
   * - R2
     - A tanh-into-RC model recovers from -100 mV 2 to 5 times too slowly.
     - high
     - Per-stage clamps and separate up and down currents in the model.
     - model_agreement (model bench, every corner; runs/model-sweep.md).
   * - R3
     - Held-out rows on extracted dies would be judged with schematic
       coefficients.
     - high
     - Held-out rows judge schematic samples; the sweep bench trains on the
       same seeds' draws; layout delay ratios scale the prediction once drawn.
     - heldout rows; runs/train.md.
   * - R4
     - A held-out die just past the training span would be rejected.
     - high
     - In range within 4 sigma of the span, extrapolated to 8 sigma, reject
       beyond; status per die; exit codes 0, 1, 2, 3.
     - tests/test_select.py.
   * - R5
     - A crossed-process die, and an ill-conditioned fit where vdio_0 and
       vdio_300 nearly repeat.
     - medium
     - Standardised signatures, ridge penalty by cross-validation on the
       training seeds; distance from the process line (see S3).
     - tests/test_select.py (1 mV shift, crossed die); sf and fs runs outside CI.
   * - R6
     - The maximum-margin rule buys delay margin with current.
     - medium
     - The rule stays, as specified; the report gives the ratio under it and
       under a least-current rule with a guard band.
     - current_saving (stretch); runs/train.md.
   * - R7
     - A DAC-leg fault escapes model_agreement, because the model follows the
       circuit.
     - medium
     - The fault is caught by the model's own per-code test.
     - fault A with ``make model-check``.
   * - R8
     - Held-out runs could overrun CI.
     - medium
     - One transient per code and temperature for both edges, short current
       transients, one common mode.
     - runs/train.md (time per sample); CI log.
   * - R9
     - The regression's form alone may use a fifth of the error budget.
     - medium
     - The form's residual on the nominal dies is recorded; squared log terms
       only if that residual dominates.
     - runs/train.md.
   * - S1
     - The trim timed at 0 V common mode only would pick codes that miss 25 ns
       at 0.3 V, where the falling edge is slower.
     - high
     - The chosen bench times both common modes; the sweep and heldout benches
       time 0.3 V, found slower on both edges in all 36 nominal cases.
     - chosen bench; runs/vcm-check.md.
   * - S2
     - No judged bench switches the level shifters, so one that cannot flip
       slow and cold at 1.08 V passes every row.
     - high
     - A judged lshift bench switching both ways at every corner and at 2.5 and
       3.6 V; a powerup bench with VDDD at 0 V.
     - rows lshift_switches and powerup_out_low (project rows).
   * - S3
     - A crossed-process die with each signature in range gets a code without a
       warning.
     - high
     - Status also from the Mahalanobis distance to the ss-tt-ff line
       (within-corner covariance plus 1 mV of meter error).
     - tests/test_select.py (crossed die rejected); sf and fs nominal runs
       outside CI (not yet run).

Review of the first circuit
---------------------------

Held on the first landed schematic, by reading its netlists, benches and delay
waveforms, and by rerunning the delay bench and CI.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - F1
     - o1 slews from a rail to stage two's threshold on the 2 uA that 10 mV
       buys: code (4,2) 26.6 ns at tt, 125 C, 2.5 V, vcm 0.3 V; every held-out
       die given tail code 7.
     - high
     - lk_clamp holds o1 between stage two's own switching point and about
       0.2 V above it; the first stage's gain is kept high (pair L 1 um).
     - delay bench (function_tt, delay_top_codes); chosen and heldout rows;
       runs/train.md (spread of chosen codes).
   * - F2
     - 2.5 V is not the slowest supply: ff die, code (7,1), 125 C, falling edge
       23.39 ns at 3.6 V against 18.98 ns predicted at 2.5 V.
     - high
     - The clamps remove o1's start at cs; the output's first stage is an NMOS
       against a 2 uA bias, a threshold that does not follow VDD.
     - project row supply_order on the supply bench.
   * - F3
     - An off DAC leg leaves its unit sources floating, hidden by rshunt.
     - medium
     - A keeper per leg ties its source node to the gate line; rshunt is gone
       from the simulator options.
     - every bench, with rshunt gone.
   * - F4
     - Every die with an NMOS/PMOS skew is rejected although its circuit works.
     - high
     - sf and fs dies (nominal and seeds 11-20) join the training; the range is
       a plane.
     - tests/test_select.py; make crossings (runs/crossings.md).
   * - F5
     - delay_top_codes ran at vcm 0 only, while 0.3 V is slower.
     - low
     - The locked row runs at vcm 0 and 0.3 V.
     - delay_top_codes.
   * - F6
     - Under the specification's rule every die draws more than the fixed code.
     - medium
     - The rule stays the default; other rankings are later selection modes.
     - current_saving (stretch); runs/train.md.
   * - F7
     - Block files open with a header of ports and operating points.
     - low
     - Headers removed; operating points are in the datasheet with their runs.
     - reading.
   * - F8
     - lonknob/coefficients.py and lonknob/select.py import each other.
     - low
     - The limits live with the codes (lonknob/codes.py).
     - reading.
   * - F9
     - One die's sweep takes 241 s against 180 s.
     - medium
     - Bisection trip search, windows sized to the settled delays.
     - runs/train.md; CI log.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - P1
     - A low-gain first stage moves the trip point by tens of mV with code:
       -2.43 mV at (7,0), +2.08 mV at (0,3) against -0.33 mV at (4,2) with a
       gain of about 76.
     - high
     - The clamps refer to stage two itself and are off at the trip point;
       the pair's L doubles the first stage's gain.
     - project row trip_code_shift (trip bench).
   * - P2
     - Drawing the core breaks pair_saturation (device probes renamed) and
       fault B (schematic only).
     - high
     - The margin is V(cs) - V(dio) against a matched bench device's Vdsat;
       fault B patches the schematic and the layout script together.
     - pair_saturation and fault B on the extracted core.
   * - P3
     - 180 s a die does not fit CI.
     - high
     - At most 120 s a die: bisection trip search, windows from the settled
       delays; every command bench prints its time.
     - CI log; runs/train.md.
   * - P4
     - Windows sized from ss, -40 C cut off the slowest dies.
     - high
     - Each edge's window from the slowest (0,0) delay over tt, ss, ff, sf and
       fs at 125 C, with room for mismatch and layout.
     - sweep_unresolved = 0 in training and CI.
   * - P5
     - Limiting o2's swing cannot make 2.5 V the slowest supply.
     - high
     - The first output stage switches at a device threshold against a bias
       current (2 uA, counted in current_chosen).
     - supply_order and current_chosen.

Review of the signed-off comparator
-----------------------------------

Held on the signed-off design by a clean-clone CI run on a slower machine,
fresh held-out dies drawn with an unused seed base, ``make demo`` in a clean
clone and the delay bench's waveforms with the inner nodes saved.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - Q1
     - 19,614 core-seconds for one CI run, 16,106 of them the held-out dies:
       about 2.7 hours on two cores against CI's 120 minutes.
     - high
     - A CI budget by count (Newton iterations), not seconds; the sweep and the
       fault benches cut to it.
     - sweep_iterations on the heldout bench (project row); CI's table of
       core-seconds; the README's record of the CI run.
   * - Q2
     - One die's sweep takes 231,419 Newton iterations in about 190 fresh
       operating points of 400 to 1,800 iterations each.
     - high
     - One transient a condition steps every code in Gray order as a tester
       does; each DC trip search starts from the neighbouring code's
       solution; at most 100,000 iterations a die.
     - sweep_iterations and sweep_op_points on every held-out die.
   * - Q3
     - Held-out dies draw 1.33 to 1.50 times the fixed code's current, while
       the README said each die draws only the current it needs.
     - medium
     - Selection modes least-current (guard band equal to the held-out RMS
       delay error) and median beside the specification's rule; the ceiling's
       analysis and three attempts; the docs give the measured ratio per rule.
     - heldout_meets_least_current (project row); runs/train.md per rule;
       current_saving and current_saving_least_current (stretch).
   * - Q4
     - The high clamp holds o1 above stage two's switching point, so the rising
       edge at code (7,0), ss, 125 C still slews (17.3 against 8.3 ns).
     - medium
     - A high clamp referred to the switching point, with the drawing of the
       rest of the comparator.
     - delay rows; the model's fit at stage-two code 0.
   * - Q5
     - model_agreement at 13.31 % of 15 % at ss, worst where o1 overshoots.
     - low
     - Follows Q4; target 10 %.
     - model_agreement.
   * - Q6
     - The fault stage takes 798 s, most of it fault A's serial 32-code model
       bench.
     - medium
     - Fault A's catch on a short bench of two codes with the same model
       test; every fault at most 5 % of the held-out bench's iterations.
     - the model_order bench's iteration count; CI's fault-stage time.
   * - Q7
     - ``make demo`` in a clean clone finds no drawn core, then rejects the
       example die at 115 sigma and exits 3.
     - medium
     - The demo builds what it simulates; the example dies are regenerated
       from the current circuit by ``make demo-dies``; CI runs ``make demo``.
     - ``make demo`` in CI; tests/test_demo_dies.py.

Review of the plan beyond the specification
-------------------------------------------

Held on the plan for selection modes, the sweep by count and two more trimmed
functions, by reading it and the signed-off circuit, with short runs of the
reviewer's own.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - Z1
     - A code change kicks the DAC gate line by 135 mV and settles within
       0.3 mV in 357 ns; settling, edges and trips done plainly come to about
       125,000 iterations a die, against 60,000 planned.
     - high
     - Budget 100,000 a die; Gray-order code steps, a time step that grows in
       the flat parts, the settling counted.
     - sweep_iterations.
   * - Z2
     - Steps coarser than the new functions' targets (blanking 10 ns steps,
       threshold 2.5 mV at 10 mV).
     - high
     - Threshold steps of 1.25 mV and blanking steps of 5 ns, 5 bits each;
       blanking target 3 ns + 12 %.
     - the threshold and blanking rows (not built; signoff/pending).
   * - Z3
     - Passive corners tied to the MOS corner in training make the fit learn
       the MIM from the MOS corner (an ss die with bcs capacitors 22 % long).
     - high
     - Passives crossed at tt, ss and ff in training; CI rows on nominal ss
       and ff dies with the opposite passive corner.
     - the new functions' rows (not built; signoff/pending).
   * - Z4
     - The new functions' held-out checks were not in the CI budget (about
       46,000 iterations a die for the smallest set).
     - high
     - A budget line per function: the binding conditions only in CI, the
       full set as recorded make targets.
     - the new functions' iteration counts (not built; signoff/pending).
   * - Z5
     - A threshold target that leaves out the die's offset meets 1 mV at
       10 mV on 39 % of dies only.
     - high
     - The tester reads the die's trip point as a fifth DC read and trims
       V_0 + V_n; a bipolar range so that target 0 trims the offset.
     - the threshold rows on V_0 + V_n (not built; signoff/pending).

Review of the threshold leaf
----------------------------

Held on the leaf as it stood at d016870, by reading the leaf, its tester side
and its design notes, with one short run of the reviewer's own (the input pair
and one replica at ideal tails), a clean-clone CI run and the delay deck rerun
by hand at the top threshold code. The findings replace Z2's threshold step
and Z5's fifth read; the status of each is in docs/review.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - T1
     - The leaf is live at its reset code, so the signed-off comparator got
       worse: current_chosen 44.68 against 32.18 uA, offset_sigma 2.72
       against 1.76 mV, function_tt 11.40 against 10.82 ns,
       heldout_delay_rms 15.9 against 2.08 %^2, model_agreement lost.
     - high
     - An enable bit thr_en (pin, shifter, register bit, reset 0); with it
       low the leaf draws no current and moves no node; every locked row
       runs with it low.
     - the locked rows; thr_leaf_off_current (signoff/lonknob.toml); the
       planted fault thr_en_shifter_tied_high.
   * - T2
     - V_0 is read at the midpoint bias code while the die runs at its
       chosen code (0.95 against 0.5 mV at target 0 on the nominal tt die).
     - high
     - Choose the bias code first, then read the trip points at it.
     - threshold_trimmed_T_27c on the nominal dies; select refusing trips
       read at another bias code (tests/test_select.py).
   * - T3
     - The step's gain predicted from signatures that cannot see it, by an
       ill-conditioned fit.
     - high
     - Two trip reads with the leaf on, at codes 0 and 63, and a trained
       shape g(n) between them; no signature in the step model.
     - threshold_trimmed_T, the held-out threshold rows, runs/threshold-train.md.
   * - T4
     - Half a 1.25 mV step exceeds the 0.5 mV limit at 27 C, and the range
       is short for a 30 mV target at rppd bcs.
     - high
     - Six bits of 0.75 mV, code 10 the zero step: -7.5 to +39.75 mV.
     - threshold_trimmed_0_27c; targets 0 and 30 mV on the crossed-resistor
       dies.
   * - T5
     - A raised threshold pulled from dio starves the mirror at low tail
       codes, cold.
     - high
     - A raised threshold pushes into o1; a lowered one pushes into dio.
     - threshold_delay at -40 and 125 C, vcm 0 and 0.3 V, at the chosen
       bias code and at tail codes 0 and 1.
   * - T6
     - The leaf's output is a small difference of large currents through
       tiny mirrors, which Newton cannot hold.
     - high
     - With T1 the locked rows no longer see it; with the leaf on, 16-um^2
       mirror units and rectified replicas.
     - threshold_heldout_iterations (at most 10,000 a held-out die).
   * - T7
     - threshold_current compared two codes that both paid the leaf's
       standing current.
     - medium
     - threshold_current = supply current with thr_en high at the top code
       less that with thr_en low at the same bias code.
     - threshold_current; docs/design-notes.md, "The leaf's current at the
       top code".
