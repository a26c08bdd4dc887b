# Review findings and their coverage

The review of the plan and its findings are in doc/design_review.rst. This table
keeps, for each finding, the test or run that covers it now and whether it holds.

| # | finding | covered by | status |
|---|---|---|---|
| R1 | code and select pins at 1.2 V against an hv circuit | lk_lshift on all seven lines; rows lshift_switches, lshift_returns, lshift_low_level, lshift_high_level, powerup_out_low, powerup_idle_current at every corner, VDD 2.5 and 3.6 V; every deck drives the pins at VDDD through 1 kOhm | holds at ss and ff in signoff sim runs (rise 5.9 ns at ss, -40 C, 2.5 V; 0.016 VDD at ff, 125 C); CI runs every corner |
| R2 | tanh-into-RC model recovers too slowly | model_agreement (model bench: model fitted at 20 mV, judged against the extracted core at 10 mV); the model's clamps hold o1 and o2 at the measured levels and release them exponentially, with a separate pull-up and pull-down in stage two and a threshold output stage | holds: 13.31 % worst (ss), 9.63 % tt, 4.18 % ff (limit 15 %) in the clean-clone CI runs of 74373e5 and 6a646aa and in `make model-sweep` (runs/model-sweep.md) |
| R3 | held-out rows on extracted dies | heldout rows judge schematic samples (the heldout bench lists the leaves); the other rows judge the extracted core; layout ratios from make ratios scale the prediction (runs/layout-ratio.md) | holds for the split; the held-out figures are CI's (the clean-clone run of 3a4a929) and runs/train.md's (`make train`) |
| R4 | ordinary dies rejected outside the training range | tests/test_select.py: just past the span (extrapolated), far past (reject), a bad die among good ones in both orders, garbled and missing columns | holds (pytest) |
| R5 | crossed process, ill-conditioned fit | tests/test_select.py: 1 mV on each signature, crossed die | holds in the tests; runs/crossings.md (`make crossings` on the drawn core): the nominal sf and fs dies get codes (3,3) and (3,2) and take 10.0 to 14.0 ns at -40 and 125 C, 2.5 and 3.6 V; sf and fs at -40 C, 2.5 V, ff at 125 C, 2.5 V and ss at 125 C, 3.6 V are trimmed and take at most 13.4 ns |
| R5a | signature reads: vdio_0 and vdio_300 differ by about 50 uV | docs/datasheet.md, "Threshold trim": reads to 20 uV, common mode 100 uV, VDD 5 mV | documented only: runs read exact simulated signatures; R5's 1 mV test uses synthetic coefficients |
| R6 | maximum-margin rule buys delay margin with current | current_saving and current_saving_least_current (stretch); heldout_meets_least_current; runs/train.md per rule | rule kept as the default; in the clean-clone CI run of 3a4a929: current_saving 1.486 (ss; missed stretch), least-current 1.000 at ss and 0.875 at tt and ff (missed stretch) with 30 of 30 dies meeting both limits (heldout_meets_least_current met), median 1.471; the ceiling and three attempts in docs/design-notes.md, "The trim draws more current than the fixed code" |
| R7 | DAC-leg fault escapes model_agreement | fault A (tests/faults/tail_legs_swapped.patch) with the model's own test on the short bench model_order (`make model-order`: delay falling and o1's slew rising with tail code) | holds: caught in the clean-clone CI run of 3a4a929 ("is not monotonic in tail code", 34 s); in a patched copy run by hand before the model's fit changed, 36 steps against the order |
| R8 | held-out runs overrun CI | sweep_iterations on the heldout bench (a budget by count); each command bench prints its time; CI log | see F9, P3 and Q1 |
| R9 | form of the regression uses the error budget | runs/train.md | quadratic form committed (`make train`: cross-validation 1.71e-4 against 8.38e-4); held-out RMS 1.37 %, nominal dies 0.89 %, so the form's own error is 43 % of the held-out mean square (runs/train.md) |
| S1 | trim timed at 0 V common mode only | chosen bench times 0 and 0.3 V; sweep and heldout time 0.3 V | holds for the edge that binds: in runs/vcm-check.md (this circuit) the rise at 125 C, the slowest of the four figures at every code, is slower at 0.3 V (by up to 3.3 %); the falls and some cold rises are slower at 0 V by up to 1.2 %, inside the held-out error |
| S2 | no judged bench switches the level shifters | rows lshift_switches, lshift_returns, powerup_out_low (project rows) | holds in signoff sim runs at ss (both supplies) and ff; CI runs every corner |
| S3 | crossed-process die trimmed without a warning | distance from the process plane in the status; tests/test_select.py | holds in the tests and in runs/crossings.md: the crossed dies are trimmed, none rejected |
| F1 | o1 slews from a rail, no room for the trim | lk_clamp holds o1 at stage two's switching point; delay bench (function_tt, delay_top_codes), chosen bench | holds: code (4,2) 13.1 ns at ss, 125 C, 2.5 V, vcm 0.3 V on the schematic (target 20 ns); runs/train.md (selection without layout ratios): (4,2) on all 10 held-out dies at ss and tt, (3,3) on all 10 at ff; the exhaustive search picks the same code on 9 of 10 at each corner |
| F2, P5 | 2.5 V not the slowest supply | threshold stage in lk_outbuf; project row supply_order on the supply bench, every corner, -40 and 125 C | holds: 0.968 to 0.988 on the extracted core (`signoff sim` of the supply bench at tt, ss and ff) |
| F3 | an off DAC leg floats; rshunt hid it | a keeper per leg; rshunt gone from signoff/*.toml; the sweep's searches start from the neighbouring code's solution | holds: no rshunt in any [spice] options; the sweep's DC run and transients finish on every die without it: 30 held-out dies in CI and 145 records of `make train`, none failed, with the sweep's own reruns (a search run again with its seeds from the all-ones and all-zeros states, a collapsed transient continued from its first unfinished code) counted in each die's iterations; sweep_convergence is no longer in signoff/pending |
| F4 | skewed dies rejected | training holds sf and fs dies; plane distance in the status; tests/test_select.py; make crossings | holds in the tests and in the reduced training (nominal sf and fs dies and seeds 1-3 trained); runs/crossings.md: nominal sf and fs dies trimmed and timed on the drawn core, 14.0 ns at most |
| F5 | delay_top_codes at vcm 0 only | the locked row runs at vcm 0 and 0.3 V | holds |
| F6 | the specification's rule draws more than the fixed code | `select --rule margin|least-current|median`; tests/test_select.py; heldout_meets_least_current; current_saving_least_current (stretch) | modes built, the specification's rule the default; least-current meets both limits on 30 of 30 held-out dies at 0.917 of the fixed code's current (runs/train.md; the same in the clean-clone CI run of 3a4a929), median 1.471; tests/test_select.py passes |
| F7 | block files with headers | headers removed; operating points in the datasheet | holds (reading) |
| F8 | two modules import each other for the limits | limits in lonknob/codes.py; tests/test_codes.py | holds (pytest) |
| F9, P3 | sweep time per die; CI within 30 minutes | a budget by count: sweep_iterations (at most 100,000 a die) and sweep_op_points on the sweep and heldout benches; each command bench prints its time, count and core-seconds | budget missed by about 10 %: 109,121 to 116,830 iterations on the 30 held-out dies in the clean-clone CI run of 3a4a929 (signoff/pending, sweep_iterations, three attempts recorded); CI met: 907 s for the whole of `.ci/run` on 8 cores, 6,197 core-seconds of benches, 4,433 of them the held-out dies (19,614 and 16,106 before) |
| P1 | low-gain first stage moves the trip point | project row trip_code_shift (trip bench) | holds: 1.05 mV (at most 2) on the schematic and on the extracted core |
| P2 | drawing breaks pair_saturation and fault B | margin from V(cs) - V(dio) against a bench device's Vdsat; fault B patches the schematic and layout/lk_core.py | holds: 344.5 mV at ss on the extracted core; fault B fails pair_saturation there (-43 mV) and pair_headroom in signoff/lk_core.toml |
| P4 | windows cut off slow dies | every delay window sized to that code's predicted delay (1.5 times it and 5 ns, at least 20 ns); an edge that does not cross inside its window is unresolved | holds: sweep_unresolved = 0 on the 145 records of `make train` and the 30 held-out dies of the clean-clone CI run of 3a4a929 |
| Q1 | one CI run 19,614 core-seconds, about 2.7 hours on two cores | sweep_iterations (project row) on the heldout bench; CI's table of runs, core-seconds and wall time per bench | the count missed (see F9, P3); the seconds fell to 6,197 core-seconds in the clean-clone CI run of 3a4a929 on 8 cores, 907 s of wall time; on two such cores the benches' core-seconds alone would take about 52 minutes (an estimate, not a run). Open again: the clean-clone CI run of 65ef7d5 took 17,241 core-seconds on 8 cores (2,692 s of wall time; 9,656 the 30 held-out dies, 4,198 the threshold trim, 2,439 of it thr_extras), which on two cores would be about 2.4 hours of benches alone, over CI's 120 minutes (an estimate, not a run); the counts that set it, sweep_iterations and threshold_heldout_iterations, are in signoff/pending |
| Q2 | 231,419 Newton iterations a die in about 190 fresh operating points | the tester's order (lonknob/tester.py): DC searches seeded from the neighbouring code, one code-stepped transient a condition; sweep_iterations and sweep_op_points on every held-out die; tests/test_tester.py, tests/test_sweep.py | done, by count missed: about 110,000 iterations and 75 to 77 operating points a die (231,419 and about 190 before); the new deck's delays are closer to a 0.1 ns fixed-step deck than the old deck's on the nominal tt, ss, ff dies and tt seeds 1 and 2 (1.91 / 0.79 % against 2.66 / 1.40 %, largest / RMS), its signatures equal and its currents within 0.006 % with the old deck's rshunt put back (docs/design-notes.md); signoff/pending, sweep_iterations |
| Q3 | held-out dies draw 1.33 to 1.50 times the fixed code, against the README's claim | selection modes; heldout_meets_least_current; current_saving_least_current (stretch); docs/design-notes.md, "The trim draws more current than the fixed code" | told as measured: README and datasheet give each rule's ratio (1.33 to 1.49 max margin in CI, 0.917 least current, 1.471 median); heldout_meets_least_current met (1.0) and the stretch rows printed as missed in the clean-clone CI run of 3a4a929 |
| Q4 | the high clamp holds o1 above stage two's switching point, so code (7,0) at ss, 125 C still slews | delay rows; the model's fit at stage-two code 0 | open: not changed here; the delay rows hold (delay_top_codes, delay_chosen) |
| Q5 | model_agreement 13.31 % of 15 % at ss | model_agreement | open: follows Q4; 13.16 % at ss, 9.61 % tt, 4.18 % ff in the clean-clone CI run of 3a4a929 (limit 15 %) |
| Q6 | the fault stage takes 798 s, most of it fault A's 32-code model bench | fault A on the short bench model_order (`make model-order`, two codes at tt); CI prints the fault stage's wall time | holds: fault A caught by model_order in 34 s, the fault stage 35 s of wall time in the clean-clone CI run of 3a4a929 (798 s before); model_order took 9,267 Newton iterations (its printout in a `make model-order` run by hand on the same commit), 0.28 % of the held-out bench's 3.34 million over its 30 dies in that CI run; fault B and the logic fault took 3 s and 1 s |
| Q7 | `make demo` fails in a clean clone | `make demo` builds the model and the drawn core first; `make demo-dies` regenerates tests/cases/demo/dies.csv (the file says it is generated); tests/test_demo_dies.py; CI runs `make demo` | holds: `make demo` passed in the clean-clone CI run of 3a4a929 (45 s), every example die in range |
| Z1 | a code change kicks the DAC gate line by 135 mV and settles in about 300 ns; about 125,000 iterations done plainly | Gray-order code steps, 800 ns settle after a code change and 400 ns after an output flip, the gear rule with a free step in the current transient; sweep_iterations | counted: each of the 96 code changes, 32 output flips and 128 delay edges costs 300 to 400 iterations; the budget is missed by about 10 % (see Q2) |
| Z2 | steps coarser than the new functions' targets | threshold code of 0.75 mV over 6 bits (ip/lk_thresh.sp, review finding T4); threshold_trimmed_T rows (signoff/threshold.toml); blanking not built | threshold: replaced by T4 (below); blanking open (signoff/pending, blanking_time) |
| Z3 | passive corners tied to the MOS corner in training | training records at tt, ss and ff with the resistor corner tied and crossed (signoff/threshold.toml corners tt_rwcs, tt_rbcs, ss_rbcs, ff_rwcs); the threshold rows run on ss_rbcs and ff_rwcs too | threshold: trained on 28 records, 12 at res bcs, 4 typ, 12 wcs, none lost (runs/threshold-train.md); the two trip reads see the resistor corner (step 42.5 to 51.9 mV on the nominal dies), and the crossed dies ss_rbcs and ff_rwcs are judged with the rest |
| Z4 | the new functions' held-out checks not in the CI budget | threshold_heldout_iterations (project row, at most 10,000); the held-out dies at the binding conditions only in CI; `make threshold-full` for the rest | see T6: 9,496 to 19,505 iterations a held-out die, five of nine lost an operating point (signoff/pending); CI runs 3 held-out seeds a corner; make threshold-full not run (signoff/pending, threshold_heldout_30) |
| Z5 | a threshold target without the die's offset | replaced by T2 and T3: the trip points at codes 0 and 63 read at the chosen bias code, so the offset is in both reads | see T2 and T3 |
| T1 | the leaf live at its reset code made the signed-off comparator worse | thr_en (pin, shifter, register bit, reset 0); every locked row runs with it low; thr_leaf_off_current (the leaf alone with thr_en low, every corner, 125 C, at most 50 nA); the planted fault thr_en_shifter_tied_high | holds by hand: thr_leaf_off_current 2.7 to 13.8 nA at 125 C (tt, ss, ff); the fault raises it to 7,812 nA at tt; offset_sigma 1.76 mV at tt, model_agreement 13.43 % at ss (`signoff sim` by hand; 1.76 mV and 13.16 % before the leaf); in the clean-clone CI run of 65ef7d5 every locked row of lonknob is met (current_chosen 32.18 uA, offset_sigma 1.76 mV, function_tt 10.85 ns, heldout_delay_rms 2.04 %^2, model_agreement 13.43 % at ss) and thr_en_shifter_tied_high is caught (7,836 nA) |
| T2 | V_0 read at the midpoint bias code, the die runs at its chosen code | the tester's reads in order (signatures, bias code, thr_en high, trips at codes 0 and 63 at that code); `select --threshold` refuses trips read at another bias code (tests/test_select.py); threshold_trimmed_T_27c on the nominal dies | holds: the tester's reads in that order (lonknob/bench_threshold.py, lonknob/bench_chosen.py --signatures); the 0, 20 and 30 mV targets met at 27 C on the five nominal dies (by-hand signoff run before CI); the 10 mV target open (signoff/pending) |
| T3 | the step's gain predicted from signatures that cannot see it | two trip reads and a trained shape g(n) (lonknob/threshold.py, runs/threshold-train.md); threshold_trimmed_T and the held-out threshold rows | partly: the two-read prediction errs by up to 0.98 mV on the nominal dies' records and 2.75 mV on seed 11's (runs/threshold-train.md): a dead band or an overlap of the rectified replicas near code 10 that one shape cannot follow (docs/design-notes.md); open in signoff/pending |
| T4 | rounding exceeds the 27 C limit and the range is short | six bits of 0.75 mV, code 10 the zero step (ip/lk_thresh.sp); threshold_trimmed_0_27c and the 30 mV rows on the crossed-resistor dies | holds: threshold_trimmed_0_27c at most 0.22 mV on the five nominal dies, 30 mV met on the crossed-resistor dies (by-hand signoff run) |
| T5 | a raised threshold pulled from dio starved the mirror | the leaf pushes into o1 (n > 10) or dio (n < 10), never pulls; threshold_delay_chosen, threshold_delay_tail0, threshold_delay_tail1 at -40 and 125 C, vcm 0 and 0.3 V, 2.5 V, code 63 | partly: threshold_delay_chosen 14.4 to 15.3 ns and threshold_delay_tail1 19.5 to 21.9 ns met; threshold_delay_tail0 27.7 to 30.9 ns open with three attempts (signoff/pending) |
| T6 | a small difference of large currents that Newton cannot hold | with the leaf off the locked rows never see it (fixture.sp and whole.sp without rshunt and nodesets); threshold_heldout_iterations (at most 10,000) | partly: the locked rows run without rshunt or nodesets (model_agreement met at ss by hand); one held-out die's threshold figures 9,496 to 19,505 iterations, and five of nine lost an operating point in the clean-clone CI run of 65ef7d5 (signoff/pending) |
| T7 | the leaf's current counted against itself | threshold_current = thr_en high at code 63 less thr_en low, same bias code; docs/design-notes.md, "The leaf's current at the top code" (three attempts) | open: 9.77 to 11.36 uA against 3 uA, three attempts in docs/design-notes.md (signoff/pending) |
