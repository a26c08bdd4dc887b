# lonknob

lonknob is a zero-current-detect comparator for the low-side switch of a
synchronous buck, built on IHP SG13G2 sg13_hv devices. It raises OUT when the
switch node rises 10 mV above power ground and resolves that overdrive within
25 ns from 2.5 to 3.6 V and -40 to 125 C. Two bias knobs, a 3-bit tail DAC and a
2-bit stage-two DAC, are set per die in one step by midpoint alternate-test
calibration: four DC signatures read once at the midpoint code predict the delay
and the supply current at all 32 codes, and the code with the largest
normalized margin to both limits is stored. Each die then draws only the current
that it needs.

```
          IBIAS 5 uA
            |
   +--------+------------------ lk_core (drawn) --------------------+
   | lk_tail_dac: 5 uA reference, I1 = 4 + 4t uA     lk_s2_dac:      |
   |        | cs                                     I2 = 3 + 3s     |
INP ---> lk_preamp: PMOS pair, NMOS mirror (dio)           |         |
INM ---> o1 --+--------------------> lk_stage2 -----------> o2       |
   |          +-- lk_clamp: o1 held at stage two's switching point   |
   +-------------------------------------------------------------+---+
                                                                 |
 T0-T2, S0-S1, SEL_CS, SEL_DIO (VDDD) -> lk_lshift x7            v
        sel -> lk_testmux (cs, dio) -> TEST     lk_outbuf (threshold stage) -> OUT
```

The blocks are hand-written SPICE subcircuits in ip/, one a file. The benches in
benches/ are plain ngspice decks, and the trim procedure (signatures, sweep,
regression, selection) is the Python package lonknob/. The datasheet is
docs/datasheet.md, the design failures met so far are in docs/design-notes.md,
and the review of the plan is in doc/design_review.rst with its status in
docs/review.md.

## Results

Every figure below is from the schematic (hand-written SPICE with estimated wire
loads) in ngspice 45; the run predates the drawn core, and there is no model yet. Unless another run
is named, the figure is from `signoff run signoff/lonknob.toml` as `.ci/run`
runs it in a clean clone (`make test` took 805 s and 849 s on 8 cores in two runs with the same figures; verdict SIGNOFF OPEN, with
only the rows of signoff/pending open).

| row | limit | value | view | run |
|---|---|---|---|---|
| function_tt: delay at code (4,2), tt, 27 C, 3.3 V, vcm 0 and 0.3 V | <= 25 ns | 23.32 ns (vcm 0.3 V, falling) | schematic | CI |
| delay_chosen: delay at the chosen code, every corner, -40 and 125 C, 2.5 and 3.6 V | <= 25 ns | 23.39 ns (ff die, code (7,1), 125 C, 3.6 V) | schematic | CI |
| current_chosen: supply current at the chosen code, tt | <= 60 uA | 46.23 uA (code (7,2)) | schematic | CI |
| offset_sigma: input offset sigma, code (4,2), 30 seeds | <= 4 mV | 2.08 mV | schematic | CI |
| pair_saturation: pair margin, ss, -40 C, 2.5 V, vcm 0 | >= 0 mV | 211.6 mV | schematic | CI |
| heldout_delay_rms: held-out error of predicted delay | <= 100 %^2 (10 % RMS) | 0.79 %^2 (0.89 % RMS), mean of 10 at the worst corner | schematic | CI; 0.86 % RMS over all 30 in runs/train.md |
| heldout_meets: held-out dies whose chosen code meets both limits | >= 0.95 | 1.0 (30 of 30) | schematic | CI |
| model_agreement: model against extracted transistors | within 15 % | not built | - | signoff/pending |
| logic_bench, logic_slack, logic_violations | 0, >= 0 ns, 0 | not built | - | signoff/pending |
| stretch delay_top_codes: code (7,3), ss, 125 C, 2.5 V, vcm 0 | <= 15 ns | 20.26 ns (missed) | schematic | CI |
| stretch current_saving: held-out current over the fixed code | <= 0.70 | 1.257 at ss, 1.18 over all (missed) | schematic | CI; runs/train.md |
| lshift_switches, lshift_returns: shifter edges, every corner, VDD 2.5 and 3.6 V | <= 50 ns | 7.23 ns, 1.12 ns | schematic | CI |
| powerup_out_low: shifter output during a VDD ramp with VDDD at 0 V | <= 0.1 VDD | 0.033 VDD | schematic | CI |
| powerup_idle_current: VDD current with VDDD at 0 V | <= 100 nA | 2.8 nA | schematic | CI |
| supply_order: worst delay at 3.6 V over that at 2.5 V at the chosen code, every corner, -40 and 125 C | <= 1 | 1.226 at ff, 125 C (missed; the other corners not run yet) | schematic | `signoff sim signoff/lonknob.toml supply --corner ff --at temp=125`, not CI |
| mux_reading: TEST against the selected node | <= 1 mV | 0.26 mV | schematic | CI |

The planted fault (pair bodies on their common source) fails pair_saturation,
as the faults check of the same run shows. One die's whole trim procedure (the
sweep bench: 4 signatures, 32 currents, 64 trip searches and 64 two-edge
transients) took 241 s on one core on average (runs/train.md), above the
plan's 3 minutes. Not yet built: the Verilog-A model and the trim register
with its flow (signoff/pending).

## Drawn core

lk_core (preamp, clamps, stage two and both DACs) is drawn by layout/lk_core.py
from the kit's sg13_hv PCells; docs/datasheet.md shows it. Its own configuration,
signoff/lk_core.toml, holds DRC, LVS against the core's SPICE and one row on the
extracted core alone. `signoff run signoff/lk_core.toml` (after `make layout`)
ended with SIGNOFF PASS: no DRC violation, 83 devices and 13 ports matched,
7270 um^2, pair_headroom 450 mV at its worst corner (ss; at least 300 mV), and
both planted faults caught (a pair gate on the other input by LVS; fault B,
which now also straps the pair's n-well to cs, by pair_headroom). In
signoff/lonknob.toml every bench but heldout now simulates the extracted core;
the table above was run before that.
transients) takes 5 to 7 minutes on one core: the nominal ss die took 300 s
with the first trip search and 401 s with the bracketing one on a busier
machine, and 354 s against 356 s when both decks ran side by side
(`signoff sim signoff/lonknob.toml sweep --schematic --samples 0 --corner ss`,
and its deck run by ngspice directly), with the same figures. That is far above
the plan's 2 minutes: the operating points that start each analysis and the
180 ns windows, not the trip search, take the time (docs/design-notes.md).

## Use

Two commands set it up and run it:

    make demo    # trims a simulated typical die, then prints the codes for tests/cases/demo/dies.csv
    make test    # pytest, make layout, then `signoff run` on signoff/lk_core.toml and signoff/lonknob.toml

`python -m lonknob.select --signatures die.csv` prints, for each die, its status
(in range, extrapolated or reject), the chosen tail and stage-two codes, and
the predicted worst delay and current. It exits with 0 when every die got a
code, 1 for a missing or garbled file (nothing is printed), 2 for a usage error
and 3 when some dies were rejected (the others are still printed). The
signature file has the columns `die,vcs_0,vcs_300,vdio_0,vdio_300`, in volts.

Longer runs are make targets whose results are committed in runs/ and lonknob/:
- `make train`: 120 mismatch samples and 3 nominal dies at tt, ss and ff, and the
  nominal die and seeds 11-20 at sf and fs; writes lonknob/coefficients.json and
  runs/train.md. It has not run on the present circuit (about 4 h on 8 cores).
- `make train-reduced`: the nominal die at all five corners and seeds 1-3 at sf
  and fs, with no held-out dies; the committed coefficients come from it.
- `make ratios`, after either: the drawn core's delay ratios into the
  coefficients and runs/layout-ratio.md.
- `make layout` and `make layout-plot`: build/lk_core.gds and docs/lk_core.png.
- `make vcm-check` (runs/vcm-check.md), `make crossings` (runs/crossings.md)
  and `make plots` (docs/delay-vs-code.png).

## Tools

- `signoff`, the project's sign-off command, is required. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
  failed is on the list in signoff/pending, which CI prints.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2).
- Python 3.11 with numpy and pytest (`.ci/run` installs both from PyPI), and
  matplotlib for `make plots` only.
- KLayout's Python module (`klayout`, 0.30) with the kit's PCell library, for
  `make layout`; the Makefile runs it with $PYTHON_EXE.
- GNU make.
