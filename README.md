# lonknob

lonknob is a zero-current-detect comparator for the low-side switch of a
synchronous buck, built on IHP SG13G2 sg13_hv devices. It raises OUT when the
switch node rises 10 mV above power ground and resolves that overdrive within
25 ns from 2.5 to 3.6 V and -40 to 125 C. Two bias knobs, a 3-bit tail DAC and a
2-bit stage-two DAC, are set per die in one step by midpoint alternate-test
calibration: four DC signatures read once at the midpoint code predict the delay
and the supply current at all 32 codes, and the code with the largest
normalized margin to both limits is stored. That rule buys delay margin with
current: the held-out dies draw 1.33 to 1.49 times the current of the one fixed
code that meets 25 ns on every training die (corner means in CI). Two more
rules are there: least current with a guard band on delay draws 0.92 of the
fixed code's current, and median current 1.47 (see "Use" and the results).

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
 T0-T2, S0-S1, SEL_CS, SEL_DIO (VDDD) -> lk_lshift x7              v
        sel -> lk_testmux (cs, dio) -> TEST     lk_outbuf (threshold stage) -> OUT

 lk_thresh (outside the drawn core; off at reset, THR_EN low): N0-N5 gated by
 THR_EN and shifted there; replicas A and B of the input pair, each at I1 / 16,
 see (n - 10) I_u R from a current-steering DAC into polysilicon; A pushes 16 x
 its rectified difference current into o1 (n > 10), B into dio (n < 10), so
 the trip point moves by (n - 10) x 0.75 mV, -7.5 to +39.75 mV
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
clean clone of commit 65ef7d5 with an empty HOME on 8 cores: rc 0 in 2,692 s
for the whole of `.ci/run` (`make test` 2,606 s, `make demo` 84 s), SIGNOFF
PASS for lk_core, SIGNOFF OPEN for lonknob, whose one failed row,
sweep_iterations, is on the list in signoff/pending, and SIGNOFF OPEN for the
threshold trim (signoff/threshold.toml), whose failed rows are all on that
list. The benches of that run took 17,241 core-seconds (12,903 in lonknob's
`signoff run`, 9,656 of them the 30 held-out dies; 4,198 in threshold's, 2,439
of them thr_extras; 138 in `make demo`; 2 in lk_core's). On a 2-core machine
that would be about 2.4 hours of benches alone, over CI's 120 minutes (an
estimate from the core-seconds, not a run): the held-out sweeps' and the
threshold figures' iteration counts, which set it, are open in signoff/pending. Every row of the
specification runs with the threshold leaf off (thr_en low), and the figures
are back near those from before the leaf (the CI run of 3a4a929):
function_tt 10.85 against 10.82 ns, current_chosen 32.18 against 32.18 uA,
offset_sigma 1.76 against 1.76 mV, heldout_delay_rms 2.04 against 2.08 %^2,
model_agreement 13.43 against 13.16 % at ss. The trim's coefficients come from
`make train` (runs/train.md), the threshold's shape from `make
train-threshold` (runs/threshold-train.md).

| row | limit | value | view | run |
|---|---|---|---|---|
| function_tt: delay at code (4,2), tt, 27 C, 3.3 V, vcm 0 and 0.3 V | <= 25 ns | 10.85 ns (vcm 0) | extracted core | CI |
| delay_chosen: delay at the chosen code, every corner, -40 and 125 C, 2.5 and 3.6 V | <= 25 ns | 14.27 ns worst of 12 runs (tt, 125 C, 2.5 V) | extracted core | CI |
| current_chosen: supply current at the chosen code, tt | <= 60 uA | 32.18 uA (code (3,2)) | extracted core | CI |
| offset_sigma: input offset sigma, code (4,2), 30 seeds | <= 4 mV | 1.76 mV | extracted core | CI |
| pair_saturation: pair margin, ss, -40 C, 2.5 V, vcm 0 | >= 0 mV | 344.5 mV | extracted core | CI |
| heldout_delay_rms: held-out error of predicted delay | <= 100 %^2 (10 % RMS) | 2.04 %^2 (1.43 % RMS), worst corner mean (ss) | schematic | CI |
| heldout_meets: held-out dies whose chosen code meets both limits | >= 0.95 | 1.0 (30 of 30) | schematic | CI |
| model_agreement: model at 10 mV, fitted at 20 mV, against extracted transistors at 10 mV, 32 codes, both edges, vcm 0.3 V | <= 15 % | 13.43 % worst (ss), 4.18 % the least of the three corners | model against extracted core | CI; per code in runs/model-sweep.md (`make model-sweep`) |
| logic_bench: failed checks of the trim register's Icarus testbench, reset test included | 0 | 0 of 1221 | RTL (Icarus) | CI |
| logic_slack: worst setup and hold slack, slow and fast corners, 5 % derate | >= 0 ns | 0.165 ns (hold, fast) | routed flow | CI |
| logic_violations: routing DRC and antenna violations | 0 | 0 | routed flow | CI |
| stretch delay_top_codes: code (7,3), ss, 125 C, 2.5 V, vcm 0 and 0.3 V | <= 15 ns | 11.18 ns | extracted core | CI |
| stretch current_saving: held-out current over the fixed code, max-margin rule | <= 0.70 | 1.494 worst corner mean, missed | schematic | CI |
| heldout_meets_least_current: held-out dies meeting both limits under the least-current rule | >= 0.95 | 1.0 (30 of 30) | schematic | CI |
| stretch current_saving_least_current: the same ratio under the least-current rule | <= 0.70 | 1.000 worst corner mean, missed | schematic | CI |
| sweep_iterations: Newton iterations of one held-out die's sweep | <= 100,000 | 193,693 worst (ff seed 5); 109,970 to 193,693 on the 30 dies; missed, in signoff/pending | schematic | CI |
| trip_code_shift: every code's trip point against code (4,2)'s, tt | <= 2 mV | 1.05 mV | extracted core | CI |
| supply_order: worst delay at 3.6 V over that at 2.5 V, chosen code, every corner, -40 and 125 C | <= 1 | 0.9885 worst | extracted core | CI |
| clamp_settles: o2 peak to peak while the input is held, every corner, codes (0,0) to (7,3), 2.5 and 3.6 V, -40 and 125 C | <= 5 mV | 1.07 mV | extracted core | CI |
| lshift_switches, lshift_returns: shifter edges, every corner, VDD 2.5 and 3.6 V | <= 50 ns | 7.23 ns, 1.12 ns | schematic | CI |
| powerup_out_low: shifter output during a VDD ramp with VDDD at 0 V | <= 0.1 VDD | 0.033 VDD | schematic | CI |
| powerup_idle_current: VDD current with VDDD at 0 V | <= 100 nA | 2.5 nA | schematic | CI |
| mux_reading: TEST against the selected node | <= 1 mV | 0.26 mV | schematic | CI |
| whole_code_loaded, whole_decision: the trim register in Icarus (d_cosim) loads code (6,1), threshold code 12 and thr_en low, then a decision 10 mV beyond the trip point searched at that code, tt, vcm 0 | word read back equal, <= 25 ns | 1550 for 1550 shifted in; 10.71 ns worse edge | extracted core | CI |
| thr_leaf_off_current: the threshold leaf alone with thr_en low, code 10, 125 C, every corner: current from VDD and ibias | <= 50 nA | 13.77 nA worst (ff) | schematic | CI |
| lk_core: DRC, LVS, pair_headroom (signoff/lk_core.toml) | 0 errors, match, >= 300 mV | clean, 83 devices matched, 450 mV at ss | extracted core | CI |

The held-out rows score each die at the code that its rule chooses from its
four signatures: the max-margin rule with the drawn core's layout ratios, as
the locked rows are judged (codes (3,2), (3,3) and (4,2) in that run), the
least-current and median rules from the schematic prediction, since the dies
they are judged on are schematic. The median rule, which no row holds, gave
1.471 of the fixed code's current with 30 of 30 dies meeting both limits (the
heldout bench's printout in the same run).

The planted faults are caught in the same CI run, and the fault stage of
lonknob's `signoff run` took 55 s of wall time (lk_core's 3 s): fault B (pair
bodies on their common source, in the schematic and the layout script) fails
pair_saturation (-43.3 mV at ss) and pair_headroom (34.2 mV at ff) on the
extracted core; the layout fault (one pair unit's gate on the other input)
fails LVS (29 sg13_hv_pmos in the layout against 28); fault A (tail legs t0 and
t2 swapped, tests/faults/tail_legs_swapped.patch, rebuilt by `make layout`)
makes `make model-order` print "is not monotonic in tail code" and exit
non-zero; the logic fault (the tail code resets to 3) fails logic_bench with
35 failed checks; and the threshold leaf's enable tied high after its shifter
(tests/faults/thr_en_shifter_tied_high.patch) fails thr_leaf_off_current on
its short bench (7,696 to 7,836 nA against 50 nA). In threshold's `signoff run`, one threshold leg's steering switch stuck on
(tests/faults/threshold_leg_stuck_on.patch) fails threshold_trimmed_20_27c
(2.45 to 3.75 mV against 1.1 mV), in 82 s.

The sweep of one die steps the codes as a tester does (lonknob/tester.py): a DC
run reads the signatures and every code's trip point, each search starting
from the neighbouring code's solution, and one transient a condition steps all
32 codes in Gray order for the currents and for the cold and hot delays. It
takes 109,970 to 193,693 Newton iterations a die in CI (most dies about
110,000, as before the threshold leaf) against 231,419 on the deck that
started a fresh operating point for every analysis, and its delays are closer
to a 0.1 ns fixed-step deck than that deck's were (docs/design-notes.md, "The
sweep spent its time in fresh operating points").

What is still open (signoff/pending, which CI prints):
- sweep_iterations: 109,970 to 193,693 Newton iterations a held-out die
  against the budget of 100,000 (most about 110,000), with three recorded
  attempts in docs/design-notes.md;
- the threshold trim's rows that are not met: the 10 mV target at 27 C on the
  tt and ss nominal dies (the step near code 10 differs from die to die:
  docs/design-notes.md, "A dead band around code 10 on some dies"), the tt
  die's binding run and five of the nine held-out dies, which lose an
  operating point in their searches, the held-out mean square and iteration
  count, code independence (3.5 to 4.7 % against 3 %), the leaf's current at
  the top code (about 10 uA against 3 uA: the push itself is about 4 uA at
  tail code 3) and the top code's delay at tail code 0 (28 to 31 ns against
  25 ns), each with its attempts in docs/design-notes.md;
- the held-out threshold rows run 3 seeds a corner in CI, not the 30 samples;
- blanking_time, the second trimmed function beyond the specification, is not
  built yet.

runs/train.md (`make train` on the deck with the threshold leaf off, 120
line-corner and 22 skewed training dies, none lost; one held-out ss die ran
past its time-out on a loaded machine and is listed there) gives a held-out RMS
delay error of 1.37 %, as before the leaf, and every held-out die meets both
limits at its chosen code under each of the three rules. runs/crossings.md (`make crossings`, drawn core) trims the nominal sf
and fs dies to codes (3,3) and (3,2), 14.0 ns at most at -40 and 125 C, 2.5 and
3.6 V.

## Use

Two commands set it up and run it:

    make demo    # builds the model and the drawn core, trims and times the nominal tt die, then trims the example dies
    make test    # pytest, make layout, then `signoff run` on signoff/lk_core.toml, signoff/lonknob.toml and signoff/threshold.toml

`make demo` runs the chosen bench at tt on the extracted core: the die's four
signatures are read, its code is chosen from them, and it is timed at -40 and
125 C, 2.5 and 3.6 V, with its supply current at 27 C, 3.3 V (five runs of about
15 s, two at a time). It then prints the codes of tests/cases/demo/dies.csv,
which holds the nominal die of each process corner (tt, ss, ff, sf and fs),
with each die's threshold code for a 10 mV target from its two trip reads. In
the clean-clone CI run of 65ef7d5 above it took 84 s (138 core-seconds): code
(3,2) for the tt die, 14.27 ns worst at 125 C, 2.5 V and 32.18 uA, and every
example die in range (codes (3,2) at tt, ff and fs, (4,2) at ss, (3,3) at sf),
with threshold codes 23 to 25 for 10 mV (predicted 9.85 to 10.30 mV).
CI runs it after `make test`. `make demo-dies` writes that file again from the present
circuit (the signatures bench on the extracted core: the four signatures, the
bias code chosen from them, then thr_en high and the trips at codes 0 and 63 at
that code; about 2 minutes), and must be run whenever the circuit or the
coefficients change.

`python -m lonknob.select --signatures die.csv` prints, for each die, its status
(in range, extrapolated or reject), the chosen tail and stage-two codes, and
the predicted worst delay and current. It exits with 0 when every die got a
code, 1 for a missing or garbled file (nothing is printed), 2 for a usage error
and 3 when some dies were rejected (the others are still printed). The
signature file has the columns `die,vcs_0,vcs_300,vdio_0,vdio_300`, in volts,
and may add the trip columns below. Each read must be good to 20 uV (sigma),
with the common mode within 100 uV of 0 and 0.3 V and VDD within 5 mV of
3.3 V; with 1 mV of error on each read about one die in eight gets no code
(docs/datasheet.md, "Threshold trim").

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

`--threshold MV` (0 to 30 mV) also chooses each die's threshold code n, for
which the predicted threshold V_T(0) + (V_T(63) - V_T(0)) g(n) is nearest the
target (ties go to the lower code), g being the step's trained shape
(lonknob/threshold.json). The tester's reads come in this order: the four
signatures at code (4,2) with the leaf off (thr_en low); the bias code chosen
from them; that code loaded with thr_en high; then the trip points V_T(0) and
V_T(63) at threshold codes 0 and 63 (DC searches with OUT read as a logic
level), all at 27 C, 3.3 V, vcm 0. The signature file then has four more
columns, `trip_tail,trip_s2,vtrip_0,vtrip_63`: the bias code the trips were
read at, and the trips in volts. A die whose trips were read at a bias code
other than the one select chooses is refused with an error naming both (exit
3, the other dies printed); a die without the trip columns keeps its bias code,
with a note. The code and the predicted threshold are printed as thr_code and
thr_mv after the bias code. A target outside 0 to 30 mV is a usage error (exit
2), and a missing or garbled shape file (`--threshold-coefficients`) exits
with 1, as for the bias coefficients. Without `--threshold` the printout is as
before.

`python -m lonknob.threshold_train RECORDS --out lonknob/threshold.json
--report runs/threshold-train.md` trains the shape g(n) (the records' mean
normalised trips, with their spread) from one JSON record a die, each the trip
points at a set of codes with the leaf on at code (4,2). `make train-threshold`
simulates the records (the nominal die and 3 seeds at each of tt, ss and ff
with the resistor corner tied and crossed) and writes both files.

Longer runs are make targets whose results are committed in runs/ and lonknob/:
- `make train`: 120 mismatch samples and 3 nominal dies at tt, ss and ff, and the
  nominal die and seeds 11-20 at sf and fs; writes lonknob/coefficients.json and
  runs/train.md. A die whose sweep fails (an operating point or a
  transient that ngspice cannot finish, after the sweep's own reruns) is left
  out and listed in runs/train.md with ngspice's error; in the committed
  run one held-out ss die ran past its 20 minutes (the machine was running
  about three simulations a core). About an hour on 8 cores with nothing else
  running (3,624 s for the records before the leaf); the committed records
  took about 3 hours beside other runs.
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
