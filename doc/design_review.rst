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
     - model_agreement (the model is not built yet).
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
     - fault A (waits for the model).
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
