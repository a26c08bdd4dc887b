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
