# Review findings and their coverage

The review of the plan and its findings are in doc/design_review.rst. This table
keeps, for each finding, the test or run that covers it now and whether it holds.

| # | finding | covered by | status |
|---|---|---|---|
| R1 | code and select pins at 1.2 V against an hv circuit | lk_lshift on all seven lines; rows lshift_switches, lshift_returns, lshift_low_level, lshift_high_level, powerup_out_low, powerup_idle_current at every corner, VDD 2.5 and 3.6 V; every deck drives the pins at VDDD through 1 kOhm | holds at ss and ff in signoff sim runs (rise 5.9 ns at ss, -40 C, 2.5 V; 0.016 VDD at ff, 125 C); CI runs every corner |
| R2 | tanh-into-RC model recovers too slowly | model_agreement | open: the Verilog-A model is not built (signoff/pending) |
| R3 | held-out rows on extracted dies | heldout rows judge schematic samples; make train runs the same sweep bench through signoff sim --schematic, seeds 1-10 held out | holds: runs/train.md, 30 held-out samples, 0.86 % RMS |
| R4 | ordinary dies rejected outside the training range | tests/test_select.py: just past the span (extrapolated), far past (reject), a bad die among good ones in both orders, garbled and missing columns | holds (pytest) |
| R5 | crossed process, ill-conditioned fit | tests/test_select.py: 1 mV on each signature, crossed die; runs/crossings.md (sf and fs, cold) | holds in the tests; the crossed-process runs are in runs/crossings.md |
| R6 | maximum-margin rule buys delay margin with current | current_saving (stretch); runs/train.md gives both rules | rule kept; stretch missed at 1.18 (0.93 under the least-current rule, 0.92 best reachable on nominal dies) |
| R7 | DAC-leg fault escapes model_agreement | fault A with the model's own test | open: waits for the model (signoff/pending) |
| R8 | held-out runs overrun CI | runs/train.md (time per sample), CI log | missed: 241 s a sample on average, 326 s at most, against 180 s (docs/design-notes.md) |
| R9 | form of the regression uses the error budget | runs/train.md (residual on the nominal dies, both forms) | quadratic form committed; its residual on the nominal dies is 0.60 % RMS, 48 % of the held-out mean square error |
| S1 | trim timed at 0 V common mode only | chosen bench times 0 and 0.3 V; sweep and heldout time 0.3 V, slower in all 36 nominal cases of runs/vcm-check.md | holds |
| S2 | no judged bench switches the level shifters | rows lshift_switches, lshift_returns, powerup_out_low (project rows) | holds in signoff sim runs at ss (both supplies) and ff; CI runs every corner |
| S3 | crossed-process die trimmed without a warning | distance from the process plane (the ss-tt-ff line for coefficients trained without sf and fs) in the status; tests/test_select.py; runs/crossings.md | holds in the tests; nominal sf and fs dies are in runs/crossings.md |
| F2 | 2.5 V not the slowest supply | project row supply_order on the supply bench (the chosen bench timed at 2.5 and 3.6 V), every corner, -40 and 125 C; tests/test_chosen.py | open: 1.226 at ff, 125 C on the first circuit (signoff/pending) |
| F4 | skewed dies rejected | make train adds the nominal die and seeds 11-20 at sf and fs; plane distance in the status; tests/test_select.py (skewed dies in range, off-plane dies rejected, both orders); make crossings times the nominal sf and fs dies | holds in the tests; the committed coefficients predate it and still reject sf (make train not rerun) |
| F8 | two modules import each other for the limits | the limits live in lonknob/codes.py; tests/test_codes.py | holds (pytest) |
| F9, P3 | sweep time per die | each command bench prints its own time; runs/train.md gives the time per die per corner | missed: nominal ss die 354 s before and 356 s after, side by side (docs/design-notes.md) |
| P4 | windows cut off slow dies | one edge_window setting in benches/fixture.sp sets both windows and the stop time | holds at 180 ns on the first circuit (sweep_unresolved = 0 on the nominal ss die) |
