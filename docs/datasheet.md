# lonknob datasheet

lonknob is a zero-current-detect comparator for the low-side switch of a
synchronous buck, on IHP SG13G2 sg13_hv devices. OUT rises when the switch node
(inp) rises above power ground (inm) by the trip point, that is when the
inductor current reverses. Two bias knobs, a 3-bit tail code and a 2-bit
stage-two code, are set per die by midpoint alternate-test calibration, so that
each die meets 25 ns with the largest margin to both limits (the
specification's rule; two more rules trade that margin for current, see "Trim
on held-out and crossed dies").

Every figure names its view. The core is drawn, and the section "Drawn core"
gives its figures from the extracted view. The Verilog-A model is fitted per
code and corner to the extracted core at 20 mV of overdrive and judged at 10 mV
(section "Model against the extracted core", `make model-sweep`), and every
other figure is from the schematic (hand-written SPICE with wire loads taken
from the drawn core's extraction) in ngspice 45.

## Pins

| pin | kind | function |
|---|---|---|
| inp | analog in | switch-node sense, common mode 0 to 0.3 V |
| inm | analog in | power-ground reference |
| out | digital out | high when inp > inm + trip; drives the gate driver's first sg13_hv inverter |
| test | analog out | DC signature pin, read by a 10 MOhm, 20 pF meter |
| ibias | analog | 5 uA sunk from this pin; sets every current |
| t2, t1, t0 | digital in (0/VDDD) | tail code, msb t2; I1 = 4 + 4 t uA |
| s1, s0 | digital in (0/VDDD) | stage-two code, msb s1; I2 = 3 + 3 s uA |
| sel_cs | digital in (0/VDDD) | puts the pair's common source (cs) on test |
| sel_dio | digital in (0/VDDD) | puts the load mirror's diode node (dio) on test |
| n5 .. n0 | digital in (0/VDDD) | threshold code, msb n5, reset 10; with thr_en high moves the trip point by (n - 10) x 0.75 mV, -7.5 to +39.75 mV |
| thr_en | digital in (0/VDDD) | threshold leaf on; reset 0: off, the leaf draws no current and moves no node of the comparator |
| vddd | supply | trim logic supply, 1.08 to 1.32 V; with vddd at 0 V all code and select lines read low |
| vdd | supply | 2.5 to 3.6 V; may rise before vddd |
| vss | supply | ground |

## Default conditions

27 C, VDD 3.3 V, VDDD 1.2 V, ibias 5 uA, code (4,2), both inputs through
1 kOhm with 1 ns edges, OUT loaded by an sg13_hv inverter (NMOS 2u/0.45u,
PMOS 4u/0.4u) and 20 fF. Delay is measured from the input pin crossing the DC
trip point to OUT crossing VDD/2, for a step from 100 mV below the trip point
to 10 mV above it (rising), and from 100 mV above to 10 mV below (falling).

## Delay against code

![Worst delay against tail code at 2.5 V](delay-vs-code.png)

Worst of both edges at 10 mV and vcm 0.3 V against tail code, one line per
stage-two code, for the nominal ss, tt and ff dies at -40 C and 125 C, 2.5 V
(schematic, sweep bench records of `make train`, drawn by `make plots`).
The tail code buys most of the speed, and the stage-two code matters most at
low tail codes, where o2 rises on I2 alone. Code (0,0) misses 25 ns on every
nominal die at 125 C, while from tail code 2 up every code meets it, so the
trim has room on both sides. The drawn core is faster than this schematic by
6 to 14 % (runs/layout-ratio.md, `make ratios`), and selection scales each
prediction by the largest of those ratios. The figures of every specification row are
in the README's results table, with the run that made each one.

## Model against the extracted core

![Worst delay against tail code, model and extracted core](delay-vs-code-model.png)

Worst of both edges at 10 mV and vcm 0.3 V against tail code at stage-two
codes 0 and 3, for the Verilog-A model (dashed, model/lk_comparator.va) and the
extracted core (solid), each corner at its own supply and temperature: tt at
3.3 V, 27 C; ss at 2.5 V, -40 C; ff at 3.6 V, 125 C (`make model-sweep`, which
runs the model bench at each corner; runs/model-sweep.md holds every code and
segment). Each code's parameters are fitted to a transistor transient at 20 mV
and to DC figures, and the model is then run alone at 10 mV.

| corner | code (0,0) rise / fall, model | extracted | code (4,2) rise / fall, model | extracted | code (7,3) rise / fall, model | extracted | worst error, 32 codes |
|---|---|---|---|---|---|---|---|
| tt | 28.77 / 13.28 ns | 27.29 / 13.49 ns | 10.67 / 7.93 ns | 10.65 / 7.99 ns | 8.24 / 7.29 ns | 8.30 / 7.19 ns | 9.63 % ((0,3), fall) |
| ss | 28.64 / 13.09 ns | 26.06 / 12.90 ns | 10.51 / 7.62 ns | 10.18 / 7.62 ns | 8.14 / 6.95 ns | 7.98 / 6.83 ns | 13.31 % ((0,3), fall) |
| ff | 30.72 / 13.60 ns | 30.40 / 14.11 ns | 11.61 / 8.27 ns | 11.97 / 8.30 ns | 9.02 / 7.52 ns | 9.41 / 7.46 ns | 4.18 % ((4,3), rise) |

The model is weakest on the rising edge at stage-two code 0, 5 to 10 % slow,
and on the falling edge at tail code 0 with a high stage-two code, where o1
starts a few tens of mV from its switching point. It is a behavioural view for
system simulation of the comparator at a given code; the trim predicts with
coefficients trained on schematic sweeps (`make train`), not with this model.

## Current against code

![Supply current against tail code at 27 C, 3.3 V](current-vs-code.png)

Supply current at 27 C, 3.3 V, the larger of the two output states, read at
the end of each code's settling in the code-stepped transient of the sweep
bench (800 ns after the code change, 400 ns after the output flips), against
tail code, one line per stage-two code, for the
nominal ss, tt and ff dies (schematic, sweep bench records of `make train`,
drawn by `make plots`). The currents are set by the 5 uA bias through the DAC
ratios, so the three dies lie on top of each other: 14 uA at code (0,0) to
51 uA at (7,3), all under the 60 uA limit.

## Trim on held-out and crossed dies

![Predicted against simulated delay of the held-out dies](heldout-prediction.png)

Predicted against simulated delay of the 30 held-out dies (seeds 1-10 at ss,
tt and ff), all 32 codes, both edges, -40 and 125 C, 2.5 V: the prediction is
from each die's four signatures at code (4,2) and the committed coefficients
without layout ratios, the simulation from the die's sweep (schematic, sweep
bench records of `make train`, drawn by `make plots`).

| dies | view | chosen codes | delay at the chosen code | run |
|---|---|---|---|---|
| 10 held-out at ss | schematic | (4,2) on 10 | all meet 25 ns and 60 uA | runs/train.md (`make train`, selection without layout ratios) |
| 10 held-out at tt | schematic | (4,2) on 10 | all meet | same |
| 10 held-out at ff | schematic | (3,3) on 10 | all meet | same |
| nominal sf | extracted core | (3,3) | 10.0 to 13.7 ns at -40 and 125 C, 2.5 and 3.6 V | runs/crossings.md (`make crossings`, reduced training's coefficients) |
| nominal fs | extracted core | (3,2) | 10.3 to 14.0 ns | same |
| sf and fs at -40 C, 2.5 V; ff at 125 C, 2.5 V; ss at 125 C, 3.6 V | extracted core | (3,3), (3,2), (3,2), (4,2) | 10.2 to 13.4 ns | same |

The held-out dies' predicted delays are within 1.37 % RMS of their simulated
ones (all 32 codes, four figures; `make train`, 120 line-corner and 22 skewed
training dies). Without layout ratios the exhaustive search over a die's own
simulated figures picks the chosen code on 9 of 10 dies at each of ss, tt and
ff. With the drawn core's ratios, as CI's heldout bench selects, the chosen
codes are (3,2), (3,3) and (4,2) (tt 8, 2 and 0 dies; ss 0, 3 and 7; ff 10, 0
and 0), the worst simulated delay at the chosen code is 16.65 ns, and on the 11
of 30 dies where the exhaustive code differs its normalized margin is larger
by at most 0.017 (both 0.39 to 0.45), from the same records (a run by hand of
lonknob.heldout's outcome and simulated_choice on them).

Each rule's current on the same held-out dies, over the fixed code (1,2)'s
24.15 uA, from runs/train.md (selection without layout ratios; every die meets
both limits under every rule): max margin, the specification's rule, 1.485;
least current with a 1.37 % guard band on delay, 0.917; median current, 1.471.
The least current that any code meeting both limits draws on the nominal dies
is 1.000, 0.875 and 0.750 of the fixed code's at ss, tt and ff: every current
is a ratio of the 5 uA bias, so a die's needs differ little from the slowest
corner's (docs/design-notes.md, "The trim draws more current than the fixed
code").

## Threshold trim

With thr_en high, threshold code n (pins n5..n0, reset 10) moves the trip
point by V_n = (n - 10) I_u R, nominally 0.75 mV a code from -7.5 to
+39.75 mV, for a zero-current detector that must trip at a small negative
current. With thr_en low (its reset) the leaf ip/lk_thresh.sp is off: its
gate line is cut from ibias, every current source in it is held off, its
outputs are cut from o1 and dio by switches, and its code shifters' inputs are
held low, so it draws no current and moves no node of the comparator. Every
row of the specification runs with it off. The leaf sits outside the drawn
core and meets it at o1 and dio:

- replicas A and B of the input pair, each at I1 / 16 and at the pair's
  current density, so that their difference currents follow the tail code
  and temperature as the pair's transconductance does;
- the step reference: I_u = 31 nA a unit from the leaf's own gate line,
  n units steered to gd and 10 to gr, each into 81 squares of rppd, so
  gd - gr = (n - 10) I_u R;
- A sees gd - gr and B sees gr - gd; each one's mirror output rectifies, so A
  carries a current only for n > 10 and B only for n < 10; 16 times that
  current is pushed into o1 (A, raising the trip point) or into dio (B,
  lowering it). A raised threshold never pulls from dio, so dio cannot starve
  at a large input;
- its own gate line, ibt: 1 uA taken from ibias's gate through a switch, turned
  in an NMOS mirror and given to a PMOS diode of the units' W/L, so that the
  leaf's long units load ibt, not ibias.

The tester reads, in this order, all at 27 C, 3.3 V, vcm 0:

1. the four signatures (vcs and vdio at vcm 0 and 0.3 V) at code (4,2),
   thr_en low;
2. the bias code, chosen from them by lonknob.select;
3. that code loaded with thr_en high;
4. the trip points V_T(0) and V_T(63) at threshold codes 0 and 63, DC
   searches of the input with OUT read as a logic level.

Each signature must be read to within 20 uV (sigma), with both inputs tied to
a common mode within 100 uV of 0 V and of 0.3 V and VDD within 5 mV of 3.3 V:
the reads then move the predicted delay at the die's code by 1.5 % RMS, and
the common mode or the supply at its limit by at most 1.2 %, near the fit's
own held-out error of 1.37 % RMS (schematic, `make train`, runs/train.md),
whereas with 1 mV (sigma) of independent error on each read about one die in
eight gets no code (11 to 15 % of the draws on each example die), since vdio_0
and vdio_300 differ by only about 50 uV (lonknob.select's arithmetic with the
committed coefficients on tests/cases/demo/dies.csv, the extracted core's
nominal dies, 20,000 draws a die; the supply figure scales an operating-point
run of the signatures bench on the extracted tt core at 3.27 V, by hand and
not in CI, which moved the prediction by about 7 %).

The threshold at code n is then V_T(0) + (V_T(63) - V_T(0)) g(n), with g the
step's shape trained from the records of `make train-threshold`
(runs/threshold-train.md gives its spread); no signature enters it.
`python -m lonknob.select --threshold MV` picks the code whose predicted
threshold is nearest the target, and refuses trips read at a bias code other
than the one it chooses.

| figure | value | view and run |
|---|---|---|
| trip points at codes 0, 10, 11, 20, 40, 63, nominal tt, 27 C, 3.3 V, code (4,2) | -7.3, 0.3, 1.3, 7.9, 22.9, 39.9 mV (0.3 mV at every code with thr_en low) | schematic, DC sweeps of 0.2 mV by hand on the fixture |
| step V_T(63) - V_T(0), nominal dies, 27 C, 3.3 V, code (4,2) | 42.5 to 51.9 mV (rppd at bcs to wcs; 47.25 mV at tt) | schematic, thr_record_nominal of `make train-threshold` (runs/threshold-train.md) |
| shape g(n): largest spread over the 28 training records | 0.036 at code 12 (1.7 mV) | same runs |
| leaf's current with thr_en low, the leaf alone, 125 C | 2.7 to 13.8 nA from VDD and ibias (at most 50) | schematic, `signoff sim signoff/lonknob.toml thr_off` at tt, ss, ff |
| trimmed error at 27 C, 3.3 V, targets 0, 10, 20, 30 mV, nominal dies | at most 0.22, 1.00, 0.79 and 0.61 mV (limits 0.5, 0.8, 1.1, 1.4; the 10 mV target misses at tt and ss) | extracted core, leaf schematic: threshold bench, `signoff run signoff/threshold.toml` by hand on the tree before CI (the clean-clone CI run of 65ef7d5 gave the same figures) |
| untrimmed error at 27 C, 3.3 V (nominal code 10 + V_t / 0.75 mV, no trip reads) | at most 0.22, 1.25, 2.76 and 3.56 mV | same run |
| trimmed error at 2.5 V, -40 and 125 C, worse of the two | at most 0.39, 1.40, 1.52 and 2.05 mV (limits 1, 1.5, 2, 2.5) on four dies; the tt die's run lost an operating point | same run, thr_binding |
| step at bias codes (0,0) and (7,3) against (4,2), 125 C, 2.5 V | 3.53 to 4.65 % (limit 3) | same run, thr_extras |
| supply current, thr_en high at code 63, less thr_en low, chosen bias code | 9.77 to 11.36 uA (limit 3) | same run |
| delay 10 mV beyond the trip point of code 63, 2.5 V, -40 and 125 C, vcm 0 and 0.3 V | chosen code 14.4 to 15.3 ns, tail code 1 19.5 to 21.9 ns, tail code 0 27.7 to 30.9 ns (limit 25) | same run |
| held-out dies (seeds 1-3 at tt, ss, ff, schematic): mean square of the trimmed error at the binding conditions | 1.26 to 2.70 mV^2 on four dies (limit 2.25 as a corner mean); five lost an operating point | schematic, thr_heldout of the clean-clone CI run of 65ef7d5 |
| Newton iterations of one held-out die's threshold figures | 9,496 to 19,505 on the four that finished (budget 10,000) | same CI run |
| offset sigma at code (4,2), thr_en low, 30 seeds, tt | 1.76 mV (2.72 mV with the leaf live at reset) | extracted core, `signoff sim signoff/lonknob.toml offset --corner tt` by hand |

![threshold error against target](threshold-error.png)

Trimmed and untrimmed threshold error against target on the five nominal
dies at 27 C, 3.3 V (docs/threshold-error.png, `python -m
lonknob.plot_threshold --room` on the values of the by-hand signoff run
above; the drawn core extracted and the other blocks schematic, which signoff
labels "schematic"). What is not met stands in signoff/pending with its
figures and attempts (docs/design-notes.md).

## Whole circuit with its trim register

One ngspice run holds lonknob on transistors and lk_trim in d_cosim (Icarus):
the register is reset, a word with code (6,1), threshold code 12 and thr_en
low is shifted in and latched, the code, select and enable pins are read back, the trip point at that code is found by bisection
while the register holds the code, and the comparator then decides 10 mV
beyond it on both edges (benches/whole.sp, tt, 27 C, 3.3 V, vcm 0).

| figure | extracted core | run |
|---|---|---|
| word read back from the pins (t + 8 s + 32 sel_cs + 64 sel_dio + 128 n + 8192 thr_en) | 1550 (1550 shifted in) | extracted core, whole bench of the clean-clone CI run of 65ef7d5 |
| trip point at (6,1) | 0.83 mV | same |
| delay, rising and falling | 10.71, 7.64 ns | same |

## Blocks

| block | file | function |
|---|---|---|
| lk_tail_dac | ip/lk_tail_dac.sp | 5 uA PMOS reference and a tail of 4 + 4 t uA from 2u/4u units; each leg switched at its source, with a keeper that ties an off leg's source node to the gate line |
| lk_preamp | ip/lk_preamp.sp | PMOS pair, two 20u/1u units a side with bodies on VDD, and an NMOS 10u/2u mirror load; o1 is on the inp side |
| lk_stage2 | ip/lk_stage2.sp | NMOS 3u/0.5u common source |
| lk_clamp | ip/lk_clamp.sp | the two clamps that hold o1 at stage two's switching point |
| lk_s2_dac | ip/lk_s2_dac.sp | stage-two load of 3 + 3 s uA from the same units and gate line, with keepers |
| lk_outbuf | ip/lk_outbuf.sp | threshold stage (NMOS against 2 uA), skewed inverter, buffer and output inverter |
| lk_testmux | ip/lk_testmux.sp | two transmission gates that put cs or dio on TEST |
| lk_lshift | ip/lk_lshift.sp | VDDD-to-VDD level shifter, seven in lonknob and seven in lk_thresh, low while VDDD is 0 V |
| lk_trim | rtl/lk_trim.sv | 14-bit serial trim register with a shadow copy, on the 1.2 V standard cells; drives the fourteen code, select and enable pins |
| lk_thresh | ip/lk_thresh.sp | threshold leaf, outside the drawn core: enable, code gates and shifters, gate line, replicas A and B, step reference, push mirrors into o1 and dio |
| lk_core | ip/lk_core.sp | preamp, clamps, stage two and both DACs: the drawn core (layout/lk_core.py) |
| lonknob | ip/lonknob.sp | the whole comparator |

## How the first stage settles

The pair's 10 mV of overdrive gives about 2 uA into o1, so o1 must not start
far from stage two's switching point. Two clamps in lk_clamp refer to stage two
itself, so the band follows both codes without a replica:
- While o1 is low, o2 is high and an NMOS follower from cs with its gate on o2
  lifts o1 until stage two takes back its current. o1 then rests at stage two's
  switching point and o2 at about 1.7 V. The follower's current comes from the
  tail, so the supply current does not change.
- While o1 is high, stage two pulls o2 down and a diode from o1 into o2 carries
  the first stage's excess current. o1 then rests about 0.2 V above the
  switching point (0.3 V at ss, 125 C).
- At the trip point o2 sits above o1 less a threshold, so both clamps are off
  and the first stage keeps its full gain (trip_code_shift).

OUT's first stage is an NMOS against 2 uA from the tail reference. It switches
at a device threshold, so the edge on which o2 rises on the stage-two current
alone does not slow down as VDD rises. A skewed inverter with a weak PMOS
(0.3u/1u) follows it, so that its threshold also stays near the NMOS threshold.

Each clamp closes a loop through stage two while the input is held. The
clamp_settles row checks that o2 holds still in each held state.

## Operating point

Schematic, tt, 27 C, VDD 3.3 V, VDDD 1.2 V, code (4,2), both inputs at 0 V
through 1 kOhm (operating points of the delay deck's netlist,
`signoff sim signoff/lonknob.toml delay --corner tt --schematic` with the
analysis replaced by `op`).

| node or figure | value |
|---|---|
| ibias (reference gate line) | 2.27 V |
| cs (pair common source) | 1.43 V |
| dio (mirror diode) | 0.79 V |
| o1, inputs equal | 0.77 V |
| o1 with inp 100 mV below inm (OUT low, high clamp) | 0.96 V, o2 at 0.07 V |
| o1 with inp 100 mV above inm (OUT high, low clamp) | 0.73 V, o2 at 1.70 V |
| supply current, OUT low | 34.1 uA |
| supply current, OUT high (threshold stage's 2 uA) | 36.2 uA |

## Drawn core

![lk_core as drawn](lk_core.png)

layout/lk_core.py draws lk_core in KLayout from the kit's sg13_hv PCells, one
device at a time, with the sizes read from ip/. `make layout` writes
build/lk_core.gds, and `make layout-plot` also draws the picture above from it
(no device names, 6 pixels a micron). From the top:
- the input pair as a 2-D common centroid (AB/BA, one 20u/1u unit of each side
  in each row), a dummy at each row end, in its own n-well island with its own
  ntaps, strapped to vdd;
- the mirror, interdigitated about stage two and the two clamps (A B L N H B A,
  dummies at the ends), so that o1 stays in the middle of the row;
- one array of all 49 2u/4u DAC units: the stage-two legs in the two rows
  nearest stage two, so that o2 stays short, and the tail legs about the
  reference; a dummy at each row end, ntaps either side of the middle column;
- the source switches, the keepers and the PMOS halves of the code inverters,
  then their NMOS halves.

Each row has its gate tracks (Metal2) above it and its source and drain tracks
below, reached by Metal1 straps. A net that leaves its channel, and every port,
has a Metal3 trunk at the mean of its pins, and each port is labelled on its
trunk. o1, dio, o2 and the inputs take the tracks next to their devices, each
with a free track beside it.

| figure | extracted | schematic | run |
|---|---|---|---|
| area (bounding box) | 7270 um^2 (58.2 x 125.0 um) | - | `signoff run signoff/lk_core.toml` (LVS) |
| wiring capacitance on o1, dio, o2 | 11.2, 19.5, 15.4 fF | 11, 20, 15 fF (taken from the extraction) | same run (Magic, capacitance only) |
| wiring capacitance on cs, inp, inm | 90.5, 11.4, 11.7 fF | 90 fF on cs, all of it to ground | same run |
| pair_headroom: V(cs) - V(dio), code (4,2), inputs at 0 V (at least 300 mV) | 641, 450, 702 mV at tt, ss, ff | the same | same run |
| delay, extracted over schematic, codes (0,0), (4,2), (7,3), nominal tt, ss, ff dies, 2.5 V, -40 and 125 C | 0.86 to 0.94 | 1 | `make ratios` (runs/layout-ratio.md) |

The wiring figures sum every capacitor that extraction puts on the net,
couplings to other nets included. DC figures do not move with extraction, which
gives capacitance only.

## Level shifters and test mux

### lk_lshift (`in out vddd vdd vss`)

Each of the seven code and select pins passes through one lk_lshift. A thin-oxide
inverter on VDDD makes the complement of `in`, and two hv NMOS pull-downs (2u/0.45u)
drive a cross-coupled pair of long hv PMOS (0.3u/4u). The hard case is ss, -40 C,
VDDD 1.08 V, VDD 3.6 V. There a pull-down gives 69 uA against 10 uA from a PMOS with
3.6 V of gate drive (DC operating points, schematic). `out` is taken from the
`latch` node through two hv inverters, and the output has a 24 fF MIM cap to VSS.

With VDDD at 0 V both pull-downs are off. We make the state unique as follows:
- A leaker (a diode-connected 0.3u/10u PMOS in series with a 0.3u/10u PMOS whose
  gate is on VDDD) lifts `outb` against nothing but the left pull-down's leakage.
- A clamp NMOS with its gate on `outb` then pulls `latch` low, the left PMOS takes
  `outb` to VDD, and `out` is low with no current flowing.
- A 14 fF MIM cap from VDD to `outb` makes the latch resolve the same way in a fast
  VDD ramp, before the leaker can act.

With VDDD up the leaker conducts only while `in` is high, into the left pull-down.
Some current there cannot be avoided. A VDD-side device that conducts while VDDD is
0 V still conducts with VDDD up, because a PMOS gate at VDDD sits at least 1.18 V
below VDD. The diode takes one threshold out of that headroom, so the current is
28 nA at typical and 95 nA at most (lshift bench, schematic). The "VDDD absent"
inverter that we planned first would draw a similar current whatever the state
of `in`.

### lk_testmux (`cs dio test sel_cs sel_dio vdd vss`)

There are two hv transmission gates, each with its own select inverter. Near 2 V
the NMOS has no overdrive at VDD 2.5 V, so the `cs` gate relies on its PMOS (10u in
two fingers, drain on `cs`) with a 2u NMOS for the low end. The `dio` gate relies
on its NMOS (2u) with a 1u PMOS. With the 6u/1u `cs` gate we first drew, the
reading error at `cs` = 1.3 V, ss, -40 C, VDD 2.5 V was 0.55 mV. The 10u/2u gate
brings it to 0.28 mV and hangs 4.2 fF on `cs` (lshift bench with the `cs`
stand-in at 1.3 V, schematic).

### Shifter and mux figures, by hand

Schematic view. Both benches were run by hand in ngspice 45 with the kit's corner
libraries (mos tt/ss/ff/sf/fs, cap typ for tt, sf and fs, wcs for ss, bcs for ff).
Columns give process, temperature and VDD / VDDD. The `cs` and `dio` stand-ins
are 1.6 V and 0.8 V through 100 kOhm.

| figure | tt 27 C 3.3 / 1.2 V | ss -40 C 2.5 / 1.08 V | ss -40 C 3.6 / 1.08 V | ff 125 C 3.6 / 1.32 V | sf -40 C 3.6 / 1.08 V | fs -40 C 3.6 / 1.08 V |
|---|---|---|---|---|---|---|
| lshift_rise_ns | 4.58 | 5.91 | 4.56 | 4.89 | 4.01 | 3.64 |
| lshift_fall_ns | 0.73 | 1.07 | 1.12 | 0.58 | 0.88 | 0.82 |
| lshift_high_frac | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |
| lshift_low_frac | 2e-10 | 1e-12 | 1e-12 | 2e-7 | 2e-10 | 4e-12 |
| lshift_idd_high_na (in high) | 27.7 | 0.69 | 54.6 | 73.1 | 94.5 | 66.4 |
| lshift_idd_low_na (in low) | 0.001 | 1e-5 | 5e-6 | 0.92 | 0.001 | 3e-5 |
| mux_error_mv | 0.154 | 0.260 | 0.131 | 0.157 | 0.111 | 0.113 |
| mux_isolated_mv | 0.021 | 5e-5 | 8e-5 | 5.49 | 0.038 | 6e-4 |
| mux_cs_cap_ff | 4.17 | 4.41 | 4.16 | 4.08 | 4.10 | 4.10 |
| mux_dio_cap_ff | 1.71 | 1.77 | 1.74 | 1.68 | 1.71 | 1.69 |
| powerup_out_max_frac | 0.023 | 0.033 | 0.022 | 0.011 | 0.027 | 0.018 |
| powerup_idd_na | 0.004 | 8e-5 | 1e-4 | 2.51 | 0.006 | 2e-4 |
| powerup_idd_on_na | 0.004 | 1e-4 | 1e-4 | 2.51 | 0.006 | 2e-4 |
| powerup_test_mv | 0.76 | 0.60 | 0.83 | 5.49 | 0.80 | 0.82 |

Four crossings were also simulated outside CI: ff 125 C at 2.5 / 1.32 V, ss 125 C at 3.6 and
2.5 V with 1.08 V, and ff -40 C at 3.6 / 1.32 V. Every shifter switched, with the
slowest rise at 9.49 ns (ss, 125 C, 2.5 V). The largest mux error was 0.294 mV and
the largest `powerup_out_max_frac` was 0.025.

Notes on the figures:
- `powerup_idd_na` covers two shifters and the mux with inputs low, so the leaker
  carries no current there. The leaker current is `lshift_idd_high_na`.
- `powerup_test_mv` is the largest TEST level over the 1.6 ms run. At most corners
  it is the feedthrough of the stand-ins' ramp through the off gates (about
  0.8 mV, decaying with the meter's 200 us). At ff, 125 C it is the settled
  off-state leakage into 10 MOhm (5.5 mV).
- Pull-down margin: with VDDD lowered in the lshift bench at VDD 3.6 V, the shifter
  still switches at VDDD 0.85 V at ss and sf, -40 C (rise 24.9 ns and 11.8 ns), and
  at 0.80 V at ss, 125 C. It stops at 0.80 V at -40 C.
- VDD ramp time: with the powerup deck's ramp set to 1 us, 10 us and 1 ms,
  `powerup_out_max_frac` stays at or below 0.036 at tt, ss -40 C 2.5 V, ff 125 C
  3.6 and 2.5 V, sf and fs -40 C. While VDDD ramps up afterwards, the outputs stay
  below 2e-7 of VDD (tt, ss, ff and sf).

## Trim register

lk_trim holds the codes and the mux selects in a shadow register, so the pins
never move while a new word is shifted in. It runs on VDDD and its outputs
reach lonknob's code and select pins, whose level shifters take them to VDD.

| port | direction | function |
|---|---|---|
| rst_n | in | asynchronous reset, active low, of both registers |
| sclk | in | serial clock, rising edge |
| sdi | in | serial data, most significant bit first |
| le | in | high: the next rising sclk edge copies the shift register into the shadow and does not shift |
| sdo | out | most significant bit of the shift register, for a chain |
| t[2:0], s[1:0], sel_cs, sel_dio, n[5:0], thr_en | out | the shadow register, to lonknob's t2..t0, s1..s0, sel_cs, sel_dio, n5..n0 and thr_en |

| bit | 13 | 12..7 | 6 | 5 | 4..3 | 2..0 |
|---|---|---|---|---|---|---|
| field | thr_en | n | sel_dio | sel_cs | s | t |
| after reset | 0 | 10 | 0 | 0 | 2 | 4 |

After reset the die sits at the midpoint code (4,2) with the threshold leaf
off (thr_en 0, code 10) and the mux off, so the first signatures can be read
without loading a word, on the comparator as signed off. A load is fourteen
rising sclk edges with le low, then one with le high. A word shifted through
lk_trim leaves sdo fourteen edges later.

| figure | value | view and run |
|---|---|---|
| failed checks of the testbench (tb/lk_trim_tb.sv, 286 checks), reset test included | 0 | RTL in Icarus 13, `signoff sim signoff/lonknob.toml logic` |
| sclk period | 20 ns | flow/constraint.sdc |
| worst setup slack, slow corner (1.08 V, 125 C), 5 % derate | 13.81 ns | routed flow, `signoff sim signoff/lonknob.toml flow` |
| worst hold slack, fast corner (1.32 V, -40 C), 5 % derate | 0.175 ns | same run |
| routing DRC and antenna violations | 0 | same run |
| cells after synthesis | 40 (14 flip-flops), 1,060 um^2 | same run (Yosys) |

The die is 140 um square and the core about 105 um, far more than 40 cells
need, because the stock power grid did not fit a 55 um core (PDN-0185 in
pdngen, a run by hand). Both corners
read one SPEF, since the kit's extraction rules have a single corner. The
routed netlist (6_final.v) also passes the testbench in Icarus with the kit's
cell models, in a run by hand outside CI.
