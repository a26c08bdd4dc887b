# lonknob

lonknob is a zero-current-detect comparator for the low-side switch of a
synchronous buck, built on IHP SG13G2 sg13_hv devices. It raises OUT when the
switch node rises 10 mV above power ground and resolves that overdrive within
25 ns from 2.5 to 3.6 V and -40 to 125 C. Two bias knobs, a 3-bit tail DAC and a
2-bit stage-two DAC, are set per die in one step by midpoint alternate-test
calibration: four DC signatures read once at the midpoint code predict the delay
and the supply current at all 32 codes, and the code with the largest
normalized margin to both limits is stored. That rule buys delay margin with
current: the held-out dies draw about 1.5 times the current of the one fixed
code that meets 25 ns on every training die. Two more rules are there,
least current with a guard band on delay (0.92 of the fixed code's current)
and median current (1.47); see "Use" and the results below.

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

The drawn core (lk_core) is simulated as extracted by Magic (capacitance only);
the output buffer, test mux and level shifters are schematic, and the held-out
rows judge schematic dies, as the specification says. The Verilog-A model
(model/lk_comparator.va) is fitted per code and corner to the extracted core at
20 mV of overdrive and judged at 10 mV. Unless another run is named, each
figure is from `signoff run signoff/lonknob.toml` as `.ci/run` ran it in a
clean clone of commit 6a646aa with an empty HOME: rc 0, `make test` 1569 s on
8 cores (26 min 10 s for the whole of `.ci/run`; 1592 s in the run of 74373e5
before it, with the same figures), SIGNOFF PASS for lk_core and SIGNOFF PASS for
lonknob. The trim's coefficients come from `make train`
(runs/train.md).

| row | limit | value | view | run |
|---|---|---|---|---|
| function_tt: delay at code (4,2), tt, 27 C, 3.3 V, vcm 0 and 0.3 V | <= 25 ns | 10.82 ns (vcm 0) | extracted core | CI |
| delay_chosen: delay at the chosen code, every corner, -40 and 125 C, 2.5 and 3.6 V | <= 25 ns | 14.35 ns worst of 12 runs | extracted core | CI |
| current_chosen: supply current at the chosen code, tt | <= 60 uA | 32.19 uA (code (3,2)) | extracted core | CI |
| offset_sigma: input offset sigma, code (4,2), 30 seeds | <= 4 mV | 1.76 mV | extracted core | CI |
| pair_saturation: pair margin, ss, -40 C, 2.5 V, vcm 0 | >= 0 mV | 344.5 mV | extracted core | CI |
| heldout_delay_rms: held-out error of predicted delay | <= 100 %^2 (10 % RMS) | 2.09 %^2 (1.4 % RMS), worst corner mean | schematic | CI |
| heldout_meets: held-out dies whose chosen code meets both limits | >= 0.95 | 1.0 (30 of 30) | schematic | CI |
| model_agreement: model at 10 mV, fitted at 20 mV, against extracted transistors at 10 mV, 32 codes, both edges, vcm 0.3 V | <= 15 % | 13.31 % worst (ss); 9.63 % tt, 4.18 % ff | model against extracted core | CI; per code in runs/model-sweep.md (`make model-sweep`) |
| logic_bench: failed checks of the trim register's Icarus testbench, reset test included | 0 | 0 of 286 | RTL (Icarus) | CI |
| logic_slack: worst setup and hold slack, slow and fast corners, 5 % derate | >= 0 ns | 0.175 ns (hold, fast) | routed flow | CI |
| logic_violations: routing DRC and antenna violations | 0 | 0 | routed flow | CI |
| stretch delay_top_codes: code (7,3), ss, 125 C, 2.5 V, vcm 0 and 0.3 V | <= 15 ns | 11.14 ns (vcm 0.3 V) | extracted core | CI |
| stretch current_saving: held-out current over the fixed code | <= 0.70 | 1.474 worst corner mean (missed) | schematic | CI |
| trip_code_shift: every code's trip point against code (4,2)'s, tt | <= 2 mV | 1.05 mV | extracted core | CI |
| supply_order: worst delay at 3.6 V over that at 2.5 V, chosen code, every corner, -40 and 125 C | <= 1 | 0.988 worst | extracted core | CI |
| clamp_settles: o2 peak to peak while the input is held, every corner, codes (0,0) to (7,3), 2.5 and 3.6 V, -40 and 125 C | <= 5 mV | 1.06 mV | extracted core | CI |
| lshift_switches, lshift_returns: shifter edges, every corner, VDD 2.5 and 3.6 V | <= 50 ns | 7.23 ns, 1.12 ns | schematic | CI |
| powerup_out_low: shifter output during a VDD ramp with VDDD at 0 V | <= 0.1 VDD | 0.033 VDD | schematic | CI |
| powerup_idle_current: VDD current with VDDD at 0 V | <= 100 nA | 2.8 nA | schematic | CI |
| mux_reading: TEST against the selected node | <= 1 mV | 0.26 mV | schematic | CI |
| whole_code_loaded, whole_decision: the trim register in Icarus (d_cosim) loads code (6,1), then a decision 10 mV beyond the trip point searched at that code, tt, vcm 0 | word read back equal, <= 25 ns | 14 for 14 shifted in; 10.68 ns rise, 7.63 ns fall | extracted core | CI |
| lk_core: DRC, LVS, pair_headroom (signoff/lk_core.toml) | 0 errors, match, >= 300 mV | clean, 83 devices matched, 450 mV at ss | extracted core | CI |

The planted faults are caught in the same CI run: fault B (pair bodies on
their common source, in the schematic and the layout script) fails
pair_saturation (-43.3 mV at ss) and pair_headroom (34.2 mV at ff) on the
extracted core; the layout fault (one pair unit's gate on the other input)
fails LVS (29 sg13_hv_pmos in the layout against 28); fault A (tail legs t0 and
t2 swapped, tests/faults/tail_legs_swapped.patch, rebuilt by `make layout`)
makes `make model-check` print "is not monotonic in tail code" and exit
non-zero; and the logic fault (the tail code resets to 3) fails logic_bench
with 21 failed checks. In that run the flow bench took 54 s and the model
bench 220 s at its slowest corner and 602 core-seconds for its three, as
`.ci/run` prints them.

The first stage no longer slews: two clamps hold o1 at stage two's own
switching point, so code (4,2) takes 13.1 ns at ss, 125 C, 2.5 V, vcm 0.3 V on
the schematic, and the nominal dies now get different codes ((3,2) at tt and
ff, (4,2) at ss) with about 30 % less current than before. The output's first
stage switches at a device threshold, so 2.5 V is the slower supply at every
corner. docs/design-notes.md keeps each attempt.

What is still open (signoff/pending):
- the sweep time per die misses the plan's 120 s (338 s of ngspice analysis
  time for one held-out die run alone: every fresh operating point takes 400 to
  1,800 Newton iterations of gmin stepping); CI still kept within 30 minutes in
  the last clean-clone run (1569 s for `make test`), with the held-out dies
  7,041 of its 8,724 core-seconds; `.ci/run` prints each bench's time;
- some operating points fail at every ngspice fallback; the deck runs a failed
  analysis again with gminfactor 3, then 30, and rshunt stays in the options;

runs/train.md (`make train`, 120 line-corner and 22 skewed training dies, no
die failed) gives a held-out RMS delay error of 1.33 %, and every held-out die
meets both limits at its chosen code. runs/crossings.md (`make crossings`,
drawn core) trims the nominal sf and fs dies to codes (3,3) and (3,2), 14.0 ns
at most at -40 and 125 C, 2.5 and 3.6 V.

## Use

Two commands set it up and run it:

    make demo    # builds the model and the drawn core, trims and times the nominal tt die, then trims the example dies
    make test    # pytest, make layout, then `signoff run` on signoff/lk_core.toml and signoff/lonknob.toml

`make demo` runs the chosen bench at tt on the extracted core: the die's four
signatures are read, its code is chosen from them, and it is timed at -40 and
125 C, 2.5 and 3.6 V, with its supply current at 27 C, 3.3 V (five runs of about
15 s, two at a time). It then prints the codes of tests/cases/demo/dies.csv,
which holds the nominal die of each process corner (tt, ss, ff, sf and fs). In a
clean clone of c76e81a with an empty HOME it took 42 s (68 core-seconds): code
(3,2) for the tt die, 14.22 ns worst at 125 C, 2.5 V and 32.19 uA, and every
example die in range (codes (3,2) at tt, ff and fs, (3,3) at ss and sf). CI runs
it after `make test`. `make demo-dies` writes that file again from the present
circuit (the signatures bench on the extracted core, about 20 s), and must be
run whenever the circuit changes.

`python -m lonknob.select --signatures die.csv` prints, for each die, its status
(in range, extrapolated or reject), the chosen tail and stage-two codes, and
the predicted worst delay and current. It exits with 0 when every die got a
code, 1 for a missing or garbled file (nothing is printed), 2 for a usage error
and 3 when some dies were rejected (the others are still printed). The
signature file has the columns `die,vcs_0,vcs_300,vdio_0,vdio_300`, in volts.

`--rule` picks one of the three rankings of "Postproduction Performance
Calibration" (section "Knob-setting selection") among the codes predicted to
meet both limits. `margin`, the default and the specification's rule, takes the
largest normalized margin. `least-current` takes the least predicted current
among the codes whose predicted delay still meets 25 ns with a guard band added,
equal to the held-out RMS delay error that `make train` stores in the
coefficients (a file without it is refused with exit 1). `median` takes the
code of median predicted current, the lower of the two middle codes for an even
count. The rule is printed above the table (on stderr with `--csv`), and the
heldout bench prints each rule's meets and current ratio.

Longer runs are make targets whose results are committed in runs/ and lonknob/:
- `make train`: 120 mismatch samples and 3 nominal dies at tt, ss and ff, and the
  nominal die and seeds 11-20 at sf and fs; writes lonknob/coefficients.json and
  runs/train.md. A die whose sweep fails (an operating point that ngspice
  cannot find, see signoff/pending) is left out and listed in runs/train.md
  with ngspice's error. About 2.5 h on 8 cores.
- `make train-reduced`: the nominal die at all five corners and seeds 1-3 at sf
  and fs, with no held-out dies, for a quick check of the fit.
- `make ratios`, after either: the drawn core's delay ratios into the
  coefficients and runs/layout-ratio.md.
- `make layout` and `make layout-plot`: build/lk_core.gds and docs/lk_core.png.
- `make flow`: the trim register through the stock OpenROAD flow in build/flow
  (about a minute on 2 cores), then its worst slack and violations.
- `make model-sweep`: the model bench at tt, ss and ff, runs/model-sweep.md and
  docs/delay-vs-code-model.png. `make model-check`: the model bench at tt and
  the model's own test of its per-code figures. `make model-order`: the same
  test on the short bench model_order, two codes at tt with no model fit
  (fault A's catch).
- `make vcm-check` (runs/vcm-check.md), `make crossings` (runs/crossings.md)
  and `make plots` (docs/delay-vs-code.png, docs/current-vs-code.png,
  docs/heldout-prediction.png).

## Tools

- `signoff`, the project's sign-off command, is required. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
  failed is on the list in signoff/pending, which CI prints.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2).
- OpenVAF, which `make` runs to compile model/lk_comparator.va into
  build/lk_comparator.osdi; signoff/blocks.toml loads it into every simulation.
- Python 3.11 with numpy and pytest (`.ci/run` installs both from PyPI), and
  matplotlib for `make plots` and `make model-sweep` only.
- KLayout's Python module (`klayout`, 0.30) with the kit's PCell library, for
  `make layout`; the Makefile runs it with $PYTHON_EXE.
- Icarus Verilog 13 (iverilog, vvp) for the trim register's testbench and,
  through ngspice's d_cosim (ivlng), for the whole-circuit run; and
  OpenROAD-flow-scripts under $FLOW_HOME (OpenROAD, Yosys) for `make flow`.
- GNU make.
