# Review findings and their coverage

The review of the plan and its findings are in doc/design_review.rst. This table
keeps, for each finding, the test or run that covers it now and whether it holds.

| # | finding | covered by | status |
|---|---|---|---|
| R1 | code and select pins at 1.2 V against an hv circuit | lk_lshift on all seven lines; rows lshift_switches, lshift_returns, lshift_low_level, lshift_high_level, powerup_out_low, powerup_idle_current at every corner, VDD 2.5 and 3.6 V; every deck drives the pins at VDDD through 1 kOhm | holds at ss and ff in signoff sim runs (rise 5.9 ns at ss, -40 C, 2.5 V; 0.016 VDD at ff, 125 C); CI runs every corner |
| R2 | tanh-into-RC model recovers too slowly | model_agreement (model bench: model fitted at 20 mV, judged against the extracted core at 10 mV); the model's clamps hold o1 and o2 at the measured levels and release them exponentially, with a separate pull-up and pull-down in stage two and a threshold output stage | holds: 13.31 % worst (ss), 9.63 % tt, 4.18 % ff (limit 15 %) in the clean-clone CI runs of 74373e5 and 6a646aa and in `make model-sweep` (runs/model-sweep.md) |
| R3 | held-out rows on extracted dies | heldout rows judge schematic samples (the heldout bench lists the leaves); the other rows judge the extracted core; layout ratios from make ratios scale the prediction (runs/layout-ratio.md) | holds for the split; the held-out figures are CI's (clean clones of 74373e5 and 6a646aa) and runs/train.md's (`make train`) |
| R4 | ordinary dies rejected outside the training range | tests/test_select.py: just past the span (extrapolated), far past (reject), a bad die among good ones in both orders, garbled and missing columns | holds (pytest) |
| R5 | crossed process, ill-conditioned fit | tests/test_select.py: 1 mV on each signature, crossed die | holds in the tests; runs/crossings.md (`make crossings` on the drawn core): the nominal sf and fs dies get codes (3,3) and (3,2) and take 10.0 to 14.0 ns at -40 and 125 C, 2.5 and 3.6 V; sf and fs at -40 C, 2.5 V, ff at 125 C, 2.5 V and ss at 125 C, 3.6 V are trimmed and take at most 13.4 ns |
| R6 | maximum-margin rule buys delay margin with current | current_saving (stretch) | rule kept; current_saving 1.474 in CI (missed stretch); runs/train.md: 1.485 for the max-margin rule and 0.917 for the least-current rule, which meets both limits on 30 of 30 held-out dies |
| R7 | DAC-leg fault escapes model_agreement | fault A (tests/faults/tail_legs_swapped.patch) with the model's own test (`make model-check`: delay falling and o1's slew rising with tail code) | holds: caught in the clean-clone CI runs of 74373e5 and 6a646aa ("is not monotonic in tail code"); in a patched copy run by hand before the model's fit changed, 36 steps against the order |
| R8 | held-out runs overrun CI | each command bench prints its time; CI log | missed: see F9, P3 |
| R9 | form of the regression uses the error budget | runs/train.md | quadratic form committed (`make train`: cross-validation 1.64e-4 against 8.04e-4); held-out RMS 1.33 %, nominal dies 0.85 %, so the form's own error is 41 % of the held-out mean square (runs/train.md) |
| S1 | trim timed at 0 V common mode only | chosen bench times 0 and 0.3 V; sweep and heldout time 0.3 V | holds for the edge that binds: in runs/vcm-check.md (this circuit) the rise at 125 C, the slowest of the four figures at every code, is slower at 0.3 V (by up to 3.3 %); the falls and some cold rises are slower at 0 V by up to 1.2 %, inside the held-out error |
| S2 | no judged bench switches the level shifters | rows lshift_switches, lshift_returns, powerup_out_low (project rows) | holds in signoff sim runs at ss (both supplies) and ff; CI runs every corner |
| S3 | crossed-process die trimmed without a warning | distance from the process plane in the status; tests/test_select.py | holds in the tests and in runs/crossings.md: the crossed dies are trimmed, none rejected |
| F1 | o1 slews from a rail, no room for the trim | lk_clamp holds o1 at stage two's switching point; delay bench (function_tt, delay_top_codes), chosen bench | holds: code (4,2) 13.1 ns at ss, 125 C, 2.5 V, vcm 0.3 V on the schematic (target 20 ns); runs/train.md (selection without layout ratios): (4,2) on all 10 held-out dies at ss and tt, (3,3) on all 10 at ff; the exhaustive search picks the same code on 10, 9 and 7 of 10 |
| F2, P5 | 2.5 V not the slowest supply | threshold stage in lk_outbuf; project row supply_order on the supply bench, every corner, -40 and 125 C | holds: 0.968 to 0.988 on the extracted core (`signoff sim` of the supply bench at tt, ss and ff) |
| F3 | an off DAC leg floats; rshunt hid it | a keeper per leg; rshunt gone from [spice] | open: no node floats with a leg off, but rshunt is back in the options, because without it ff held-out dies failed their operating points at node ibias (signoff/pending, rshunt_in_options) |
| F4 | skewed dies rejected | training holds sf and fs dies; plane distance in the status; tests/test_select.py; make crossings | holds in the tests and in the reduced training (nominal sf and fs dies and seeds 1-3 trained); runs/crossings.md: nominal sf and fs dies trimmed and timed on the drawn core, 14.0 ns at most |
| F5 | delay_top_codes at vcm 0 only | the locked row runs at vcm 0 and 0.3 V | holds |
| F6 | the specification's rule draws more than the fixed code | current_saving (stretch) | rule kept; selection modes not built |
| F7 | block files with headers | headers removed; operating points in the datasheet | holds (reading) |
| F8 | two modules import each other for the limits | limits in lonknob/codes.py; tests/test_codes.py | holds (pytest) |
| F9, P3 | sweep time per die; CI within 30 minutes | guess-first trip search; each command bench prints its time | sweep time missed: a held-out die's deck run alone took 338 s of analysis time; held-out dies 235 to 238 s on average in the last two clean-clone CI runs (8 at once; 464 s in the run before), the eleven training dies 700 to 800 s with 13 to 15 at once (signoff/pending, trim_sweep_time). CI time met in the last two clean-clone runs, 1592 and 1569 s for `make test` on 8 cores (1827 s in the run before them, so the margin is small); CI prints each bench's runs, core-seconds and wall time |
| P1 | low-gain first stage moves the trip point | project row trip_code_shift (trip bench) | holds: 1.05 mV (at most 2) on the schematic and on the extracted core |
| P2 | drawing breaks pair_saturation and fault B | margin from V(cs) - V(dio) against a bench device's Vdsat; fault B patches the schematic and layout/lk_core.py | holds: 344.5 mV at ss on the extracted core; fault B fails pair_saturation there (-43 mV) and pair_headroom in signoff/lk_core.toml |
| P4 | windows cut off slow dies | one edge_window setting (70 ns) in benches/fixture.sp | holds: the slowest (0,0) delay at 125 C, 2.5 V is 34.4 ns extracted at ss; sweep_unresolved = 0 on the eleven training dies |
