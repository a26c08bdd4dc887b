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
   +--------+------------------ lk_core ------------------------+
   | lk_tail_dac: 5 uA reference, I1 = 4 + 4t uA    lk_s2_dac:  |
   |        | cs                                    I2 = 3 + 3s |
INP ---> lk_preamp: PMOS pair, NMOS mirror (dio)          |       |
INM ---> o1 ---------------------> lk_stage2 ----------> o2       |
   +---------------------------------------------------------+---+
                                                             |
 T0-T2, S0-S1, SEL_CS, SEL_DIO (VDDD) -> lk_lshift x7        v
        sel -> lk_testmux (cs, dio) -> TEST        lk_outbuf -> OUT
```

The blocks are hand-written SPICE subcircuits in ip/, one a file. The benches in
benches/ are plain ngspice decks, and the trim procedure (signatures, sweep,
regression, selection) is the Python package lonknob/. The datasheet is
docs/datasheet.md, the design failures met so far are in docs/design-notes.md,
and the review of the plan is in doc/design_review.rst with its status in
docs/review.md.

## Results

Every figure below is from the schematic (hand-written SPICE with estimated wire
loads) in ngspice 45; there is no drawn layout or model yet. The run that made
each figure is named; `signoff run signoff/lonknob.toml` in CI repeats them all.

| figure | limit | value | view | run |
|---|---|---|---|---|
| delay at code (4,2), tt, 27 C, 3.3 V, vcm 0 and 0.3 V (function_tt) | <= 25 ns | 23.3 ns (vcm 0.3 V, falling) | schematic | `signoff sim signoff/lonknob.toml delay --corner tt` |
| delay at the chosen code, ss die, -40 and 125 C, 2.5 and 3.6 V (delay_chosen) | <= 25 ns | 21.2 ns (code (7,3), 125 C, 3.6 V) | schematic | `signoff sim signoff/lonknob.toml chosen --corner ss` |
| supply current at the chosen code (current_chosen) | <= 60 uA | 49.3 uA (ss die, code (7,3)) | schematic | the same run |
| input offset sigma, code (4,2), 30 seeds (offset_sigma) | <= 4 mV | 2.08 mV | schematic | `signoff sim signoff/lonknob.toml offset --corner tt --samples 30` |
| pair saturation margin, ss, -40 C, 2.5 V, vcm 0 (pair_saturation) | >= 0 mV | 212 mV | schematic | `signoff sim signoff/lonknob.toml preamp_op --corner ss` |
| held-out RMS error of predicted delay (heldout_delay_rms) | <= 10 % (100 %^2) | 0.86 % (0.7 %^2) | schematic | `make train`, runs/train.md |
| held-out dies whose chosen code meets both limits (heldout_meets) | >= 95 % | 30 of 30 | schematic | `make train`, runs/train.md |
| model delay against extracted transistors (model_agreement) | within 15 % | not built | - | signoff/pending |
| stretch: delay at code (7,3), ss, 125 C, 2.5 V (delay_top_codes) | <= 15 ns | 20.5 ns (ss nominal die, sweep bench) | schematic | `make train` |
| stretch: held-out current over the fixed code (current_saving) | <= 0.70 | 1.18 (0.93 under a least-current rule) | schematic | `make train`, runs/train.md |
| level shifter rise, ss, -40 C, VDDD 1.08 V, VDD 2.5 and 3.6 V (lshift_switches) | <= 50 ns | 5.9 ns | schematic | `signoff sim signoff/lonknob.toml lshift --corner ss` |
| shifter output with VDDD at 0 V during a VDD ramp (powerup_out_low) | <= 0.1 VDD | 0.016 VDD (ff, 125 C) | schematic | `signoff sim signoff/lonknob.toml powerup --corner ff` |

One die's whole trim procedure (the sweep bench: 4 signatures, 32 currents, 64
trip searches and 64 two-edge transients) took 241 s on one core on average
(runs/train.md), above the plan's 3 minutes. Not yet built: the drawn core, the
Verilog-A model and the trim register with its flow (signoff/pending).

## Use

Two commands set it up and run it:

    make demo    # trims a simulated typical die, then prints the codes for tests/cases/demo/dies.csv
    make test    # pytest, then `signoff run signoff/lonknob.toml`

`python -m lonknob.select --signatures die.csv` prints, for each die, its status
(in range, extrapolated or reject), the chosen tail and stage-two codes, and
the predicted worst delay and current. It exits with 0 when every die got a
code, 1 for a missing or garbled file (nothing is printed), 2 for a usage error
and 3 when some dies were rejected (the others are still printed). The
signature file has the columns `die,vcs_0,vcs_300,vdio_0,vdio_300`, in volts.

Longer runs are make targets whose results are committed in runs/:
`make train` (120 mismatch samples and 3 nominal dies, writes
lonknob/coefficients.json and runs/train.md), `make vcm-check`
(runs/vcm-check.md), `make crossings` (runs/crossings.md) and `make plots`.

## Tools

- `signoff`, the project's sign-off command, is required. Its last line is the
  verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that
  failed is on the list in signoff/pending, which CI prints.
- ngspice 45 with the IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2).
- Python 3.11 with numpy and pytest (`.ci/run` installs both from PyPI), and
  matplotlib for `make plots` only.
- GNU make.
