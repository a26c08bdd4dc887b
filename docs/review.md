# Review findings and their coverage

The review of the plan and its findings are in doc/design_review.rst. This table
keeps, for each finding, the test or run that covers it now and whether it holds.

| # | finding | covered by | status |
|---|---|---|---|
| R1 | code and select pins at 1.2 V against an hv circuit | lk_lshift on all seven lines; rows lshift_switches, lshift_returns, lshift_low_level, lshift_high_level, powerup_out_low, powerup_idle_current at every corner, VDD 2.5 and 3.6 V; every deck drives the pins at VDDD through 1 kOhm | STATUS_R1 |
| R2 | tanh-into-RC model recovers too slowly | model_agreement | open: the Verilog-A model is not built (signoff/pending) |
| R3 | held-out rows on extracted dies | heldout rows judge schematic samples; make train runs the same sweep bench through signoff sim --schematic, seeds 1-10 held out | STATUS_R3 |
| R4 | ordinary dies rejected outside the training range | tests/test_select.py: just past the span (extrapolated), far past (reject), a bad die among good ones in both orders, garbled and missing columns | holds (pytest) |
| R5 | crossed process, ill-conditioned fit | tests/test_select.py: 1 mV on each signature, crossed die; runs/crossings.md (sf and fs, cold) | STATUS_R5 |
| R6 | maximum-margin rule buys delay margin with current | current_saving (stretch); runs/train.md gives both rules | STATUS_R6 |
| R7 | DAC-leg fault escapes model_agreement | fault A with the model's own test | open: waits for the model (signoff/pending) |
| R8 | held-out runs overrun CI | runs/train.md (time per sample), CI log | STATUS_R8 |
| R9 | form of the regression uses the error budget | runs/train.md (residual on the nominal dies, both forms) | STATUS_R9 |
| S1 | trim timed at 0 V common mode only | chosen bench times 0 and 0.3 V; sweep and heldout time 0.3 V, slower in all 36 nominal cases of runs/vcm-check.md | holds |
| S2 | no judged bench switches the level shifters | rows lshift_switches, lshift_returns, powerup_out_low (project rows) | STATUS_S2 |
| S3 | crossed-process die trimmed without a warning | distance from the ss-tt-ff line in the status; tests/test_select.py; runs/crossings.md | STATUS_S3 |
