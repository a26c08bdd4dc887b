# Design notes

One entry per design failure met while building lonknob: what failed, why, what
fixed it, and the run that showed it. Figures are from the schematic.

## Preamp too slow at 10 mV of overdrive

- **Failed:** the first preamp (pair of two 10u/2u PMOS a side, stage two 4.5u/1u)
  took 34.7 ns on the rising and 39.5 ns on the falling edge at tt, 27 C, 3.3 V,
  code (4,2), vcm 0 (benches/delay.sp run by hand).
- **Why:** at W/L 10 the pair sits in moderate inversion, so 10 mV buys only about
  1 uA into o1, which must swing about 0.85 V. An AC probe put 29 fF on o1, so the
  node is current-starved rather than heavily loaded.
- **Fix:** the same 40 um^2 a side drawn as two 40u/0.5u units (W/L 160), which keeps
  the pair near weak inversion, and stage two at 6u/1u to even the two edges.
  The delay bench then gave 22.1 ns rise and 18.1 ns fall at vcm 0, and 23.3 ns
  worst at vcm 0.3 V (`signoff sim signoff/lonknob.toml delay --corner tt`).
- **Tried and dropped:** an NMOS clamp from o1 to cs with its gate on dio (to start
  o1 nearer stage two's threshold) changed the delay by under 1 ns. A longer
  stage-two device or a stronger one moved delay from one edge to the other.
- The stretch row (15 ns at the top codes, ss, 125 C, 2.5 V) is missed at 19.1 ns
  (tt) and 20.5 ns (ss nominal, sweep bench). The o1 swing, not the load, sets the
  delay, and the tail current is capped by the 60 uA supply limit.

## Transient started from the trip point

- **Failed:** the first delay deck let the transient start from the operating
  point of the step source's DC value (0 V), which is the trip point itself, so
  the preamp began the -100 mV interval from its metastable balance.
- **Why:** ngspice takes a PWL source's `dc` value, not its value at t = 0, for the
  transient's operating point ("vstep: dc value used for op").
- **Fix:** the deck sets the step source's DC value to -100 mV before the
  transient (`alter vstep dc = -0.1`), so each edge starts from the settled
  pre-step state.

## Measures lost between analyses

- **Failed:** the first trim deck printed its trip points and currents after the
  next analysis had run, and ngspice reported the vectors as missing.
- **Why:** a `meas` result lives in the plot of its analysis; the next analysis
  makes a new current plot.
- **Fix:** each record is printed right after its own measure, with the measure's
  name tagged by code and condition, so a failed measure leaves an empty field
  (read as unresolved or as a failed run), never an older value.

## Sweep time per die above the 3 minute budget

- **Failed:** one die's sweep (4 signatures, 32 currents, 64 trip searches and 64
  two-edge transients) took 231 s on one core, nominal ss die
  (`signoff sim signoff/lonknob.toml sweep --schematic --samples 0 --corner ss`),
  against a budget of 3 minutes.
- **Why:** each transient must hold 180 ns windows for the slowest code at 125 C
  (90 ns at code (0,0), ss), and the 64 trip searches cost about 0.9 s each.
- **Fix so far:** coarser trip search (2 mV, then 0.1 mV steps with interpolation)
  and a 1 ns output step, which moved the delay by under 1.1 %; only the slower
  input common mode is timed (runs/vcm-check.md). The budget is still missed by
  about 30 %; the held-out bench takes about 16 minutes of CI on 8 cores.


## Trip search by bisection slower than two sweeps

- **Failed:** a bisection of the trip point (OUT read at both ends of +-40 mV,
  then ten halvings to 0.08 mV, each an `op`) took 4,596 Newton iterations for
  one search (code (0,0), ss nominal die, 125 C, 2.5 V, ngspice run by hand with
  `rusage`), against 1,383 for the 92 points of the coarse and fine sweeps.
- **Why:** every ngspice analysis starts from an operating point of its own, and
  on this circuit that takes dynamic gmin stepping, 300 to 414 iterations at
  codes with a DAC leg off (65 with every leg on, where Newton converges
  directly), while a point inside a sweep starts from its neighbour, about 8.
  The reworked circuit (o1 clamp, idle legs tied off, no rshunt) took 366 to
  831 iterations per operating point at codes (0,0), (4,2) and (7,3), 125 C
  (ngspice by hand with `rusage`), so the same holds there.
- **Fix:** the search stays two sweeps, made a bracketing search: a 2.5 mV sweep
  over +-40 mV must find OUT low at its first point and high at its last (else
  the record says bracket=0 and the run fails), then a 0.1 mV sweep across the
  coarse step that holds the crossing, 61 points. The trip points and every
  delay of the nominal ss die came out the same as before (within 1e-8 V and
  1e-4 ns).
- **Still open:** the sweep time. With both decks side by side on one machine
  the nominal ss die took 354 s before and 356 s after. At code (4,2), 125 C,
  the transient and its operating point took 2,093 iterations (1,755 in the
  460 ns transient, about 600 of them in the flat parts of the 180 ns windows),
  the trip search about 1,300, and each of the 64 current transients about 450,
  most of it its operating point. Windows alone will not do: the reworked
  circuit's nominal ss die (slowest delay 31.4 ns) took 502 s with 75 ns
  windows, its operating points being dearer. ngspice's `noopiter` with
  `gminfactor=3` cut the first circuit's die to 276 s with the same figures, but
  a transient's operating point failed with it on the reworked circuit, so it
  is not used (both by hand, ngspice on the decks of lonknob/deck.py).

- **Later attempt:** each trip search first sweeps +-2.05 mV at 0.1 mV
  around the previous search's trip point in the same run, and falls back to the
  coarse and fine sweeps only when OUT does not cross inside it; the deck also
  set `option noopiter`, which sends every operating point straight to gmin
  stepping (about 480 iterations instead of about 890 at code (4,2), 125 C, ss,
  ngspice by hand with `rusage`). The nominal ss die then took 257 s, while the
  same die on the deck before took over 460 s with one other run beside it
  (`signoff sim signoff/lonknob.toml sweep --schematic --samples 0 --corner ss`
  in two worktrees side by side; the slower run was stopped at 44 of 64 codes).
  Only the first search of the run needed the coarse sweep, and the fastest
  delay (7.416 ns) was the same as on the old deck.
- **Dropped:** `noopiter`. In the first `make train` with it, 4 of the first 8 sf
  dies and 1 of 8 tt dies stopped with "Transient op failed, timestep too small"
  after dynamic gmin, true gmin and source stepping had all failed, while
  direct iteration had reached those operating points before. The guess-first
  search stays. The plan's 120 s is still missed (signoff/pending,
  trim_sweep_time).

- **Attempts on the operating point (settled circuit):** one held-out die's deck
  (tt seed 1, from a CI run folder) run alone by ngspice with `rusage` after each
  analysis took 338 s of analysis time and 231,419 Newton iterations: 64 delay
  transients 178 s (1,814 iterations each), 64 current transients 74 s (868
  each), 63 guess sweeps 77 s (869 each), the rest 9 s. Each fresh operating
  point takes 400 to 1,800 iterations, because direct Newton iteration fails and
  dynamic gmin stepping follows; the kit's PSP model has no voltage limiting
  (no `$limit` in its Verilog-A source). Tried, each by hand on that deck's
  header and cells, with the operating points of 30 states (three conditions,
  five codes, both output states):
  - ngspice options: `itl1` 30 or 1000, `gminfactor` 3, 30 or 100, `gminsteps`
    0, 3, 5 or 10 (the spice3 ladder failed), `noopiter`, `reltol=1e-3`, `gmin`,
    `abstol`, `vntol`, `pivtol`, KLU (3 to 6 times more iterations). None cut
    the iterations by more than about 20 % on every state.
  - Nodesets: with every node set to its own solution an operating point takes
    13 iterations, so Newton is sound near the answer. Nodesets on the bias
    nodes alone (ibias, cs, dio and the DAC source nodes) cut the OUT-low states
    at 125 C to 44 to 80 iterations at every code, but did nothing for the
    OUT-high states, nor at -40 C even with that condition's own values. At
    -40 C the level shifters' nodes decide it: every node set gives 18
    iterations, every node but the shifters' 515, and the shifters' leaker
    nodes with the five core nodes 66 at codes (4,2) and (7,3) but 619 at
    (0,0), whose shifters sit in the other state. A deck holds one set of
    nodesets for all its codes and conditions, and one process a code and
    condition would add about 0.7 s of parsing to each of 96 runs a die, so
    nodesets are not used.
  - Operating point by transient (`optran 0 0 0 10n 2u 0`): 1,200 to 1,800
    iterations, and it takes the step source's value at t = 0.
  - One DC sweep across codes instead of separate analyses: each point after a
    code or output-state change fell back to gmin stepping (3,670 iterations
    for four points).
  - Isolation: the bias network alone (ideal cs and o2) needs gmin stepping once
    an off leg's keeper is in (161 iterations against 42 to 51 without); the
    core with ideal DACs still needs it in the OUT-high state.
  - Both output states in one current transient (the fixture's steps to +10 and
    +100 mV, the high state averaged over 110 to 130 ns): 1,415 iterations
    against 987 for the two 19 ns transients, and 0.05 % off the settled value.
  Currents stay transients (the plan forbids currents from `.op`), and the
  transient's output step is kept at 1 ns: 2 ns saved about 10 % of the
  transient's iterations, and a 0.2 ns step moved delays by up to 2 %, so the
  step already limits accuracy. The plan's 120 s a die stays missed
  (signoff/pending, trim_sweep_time).

## An operating point that fails at one gmin factor

- **Failed:** in `make train` with rshunt in the options, sf seed 5's delay
  transient at code (3,1), -40 C stopped with "Transient op failed, timestep
  too small" after dynamic gmin, true gmin, source stepping and ngspice's
  operating point by transient had all failed; the node list was NaN
  throughout, so a device had been driven out of range on the way.
- **Why:** the same analysis run alone (ngspice by hand, that die's header and
  cells) failed with gminfactor 10 (the default), `noopiter` and `itl1=500`,
  and passed with gminfactor 3 or 30, a nodeset on ibias, or `optran` (34.18 ns
  rising delay each time, within 0.02 %). Which factor passes is chaotic: over
  30 operating points gminfactor 3 took 13,330 iterations, 2 took 19,839, 5
  21,336 and 10 18,280.
- **Fix:** the deck checks each analysis' plot for v(out) and runs it again
  with gminfactor 3, then 30, while it has none (lonknob.deck.attempt); the
  retry prints "rec retry NAME gminfactor=F", whose failed analysis the sweep
  bench then excuses, and a failure at every factor still fails the die
  (tests/cases/sweep/retried.log, retry_failed.log). ngspice now runs through
  `stdbuf -oL -eL`: its messages go to stderr unbuffered and the records to
  stdout in blocks, and only line buffering keeps their order in the log. That
  die's k13 cold transient, in a short deck of lonknob.deck: retried once,
  passed. Dies whose sweep still fails are left out of `make train` and listed.

## Fine trip sweep from exactly 0 V

- **Failed:** the first full run of the bracketing search stopped at code (3,2),
  -40 C: ngspice measured the trip point as 8.8e9 V and every transient measure
  failed (tests/cases/sweep/trip_outside.log).
- **Why:** the coarse crossing sat in the step from 0 to 2.5 mV, so the fine
  sweep started at exactly 0 V, and ngspice 45's `meas` on a DC sweep that
  starts at 0 V reads a wrong scale (checked by hand: the same sweep from
  -0.1 mV measures +0.05 mV).
- **Fix:** the fine sweep runs one fine step beyond the coarse step on each
  side, so it never starts or ends at 0 V, and a trip point outside the search
  fails the run.

## Shifter output followed the VDD ramp

- **Failed:** the first cut had no MIM caps, and its output inverter read `outb`.
  With a 10 us VDD ramp at tt, `out` rose to 0.27 of VDD and TEST to 112 mV before
  the latch resolved near VDD = 1 V (powerup bench, schematic).
- **Why:** below the thresholds the two 10 um leaker devices cannot keep up with
  the ramp, so `outb` lagged at 0.4 of VDD and the inverter's PMOS won. Once the
  latch resolved, `out` was still a capacitive divider tied towards VDD by its PMOS
  junction and the load's PMOS gates (0.07 of VDD with the first cap alone).
- **Fix:** a 14 fF MIM cap from VDD to `outb` so the latch resolves with `outb`
  high, and a 24 fF MIM cap from `out` to VSS. With these `powerup_out_max_frac`
  was 0.013 at tt.

## Slow ramp at ff, 125 C

- **Failed:** with a 1 ms VDD ramp at ff, 125 C, 3.6 V, `out` reached 0.26 V while
  VDD was below 0.3 V. That is 0.072 of 3.6 V and 0.10 of a 2.5 V supply
  (powerup deck with the ramp time changed, schematic).
- **Why:** below 0.3 V the wide left pull-down's leakage beats the PMOS pull-ups,
  so `outb` stays near 0 V and the output inverter follows VDD.
- **Fix:** the buffer reads `latch` through two inverters. In that regime both
  latch nodes sit near 0 V, so the first stage is high and `out` is low. The worst
  case over 1 us to 1 ms ramps is now 0.036.

## Leaker as a long stack

- **Failed:** the first leaker was sixteen 0.3u/10u PMOS in series with their gates
  on VDDD (63 nA at typical, 140 nA at most, DC operating points). The lshift
  bench with three shifters took 1.75 ms per time step, and the full comparator
  would have carried 112 extra devices.
- **Fix:** one diode-connected device and one gated device (28 nA at typical,
  95 nA at most), together with the clamp that the leaker needs to define `latch`.
  Each shifter has 13 MOS, two MIM caps and five wire loads.

## Operating points that did not converge

- **Failed:** in the first `make train`, 14 of 40 tt samples and the nominal tt die
  stopped with "Transient op failed, timestep too small" (trouble at node ibias),
  in the short current transients of codes with DAC legs switched off. Raising
  the iteration limits (itl1, itl6 at 500) still left seed 3 failing at code (0,2).
- **Why:** a DAC leg that is off has its switch open, so the sources of its unit
  devices float, held only by junction leakage. Direct iteration, gmin stepping
  and source stepping all failed on that nearly singular matrix before the
  transient fallback gave up.
- **Fix:** `rshunt=1e12` in the [spice] options: 1 TOhm from every node to ground,
  at most 3.6 pA, far below the leakage of the off switches at 125 C. Both failing
  cases (nominal tt code (1,0), seed 3 code (0,2)) then converged.
- **Later fix:** each leg now has a keeper, a small PMOS from its switched source
  node to the gate line with its gate on the leg's code bit, so an off leg's units
  sit at Vsg = 0 with every node defined. rshunt left the simulator options.

## A recovered warning read as a failed run

- **Failed:** in `make train`, ff seed 29 was dropped: the sweep bench stopped on
  "Warning: singular matrix: check node drv", which ngspice prints during gmin
  stepping and then recovers from.
- **Why:** the bench's list of fatal log lines held "singular matrix" as well as
  the messages that end a run.
- **Fix:** the bench now fails on the messages that end a run and on any missing
  record, not on recovered warnings. Seed 29 was then run once with the same
  header that signoff writes (ff mismatch models, seed 29) and the same cells,
  and its record joined the others.

## Crossed-process dies are rejected, not trimmed

- **Seen:** nominal sf and fs dies at -40 C, 2.5 V sit 26.8 and 27.6 within-corner
  sigmas from the ss-tt-ff line, so the chosen bench rejects them and times
  nothing (`make crossings`, runs/crossings.md). Their pair saturation margins
  are 150 mV (sf) and 259 mV (fs), and their level shifters switch.
- **Why:** the regression is trained on tt, ss and ff dies only, and the status
  refuses dies off that line by design, since its coefficients say nothing about
  that direction.
- **Fix:** `make train` adds the nominal die and seeds 11-20 at sf and at fs to
  the training (signoff/crossings.toml), and the status measures the distance
  from the plane of the trained corners, so a skewed die lies in range while a
  die off the plane is still rejected (tests/test_select.py). Held-out rows and
  the fixed code stay on tt, ss and ff. The committed coefficients were trained
  on tt, ss and ff alone, so they still reject the nominal sf die (26.7 from the
  line, `make crossings`' sf command) until `make train` runs on the final
  circuit.

## 2.5 V is not the slowest supply for the falling edge

- **Seen:** at the code chosen for the ss nominal die, (7,3), the falling edge at
  vcm 0.3 V and 125 C takes 21.15 ns at 3.6 V against 15.92 ns at 2.5 V
  (`signoff sim signoff/lonknob.toml chosen --corner ss`), so the prediction at
  2.5 V (20.51 ns, from the rising edge) is exceeded by 3 %.
- **Why:** on the falling edge o2 is pulled up by the stage-two current alone and
  must reach the output inverters' threshold, which rises with VDD.
- **Worse at ff:** the ff die chooses (7,1), predicted 18.98 ns at 2.5 V, and its
  falling edge at 125 C, 3.6 V takes 23.39 ns (CI's delay_chosen), 23 % over the
  prediction and 1.6 ns inside the limit.
- **Open:** delay_chosen is still met (23.39 ns against 25 ns). The trim's
  figures are the specification's (delay at 2.5 V); adding a 3.6 V falling-edge
  figure to the sweep would close the gap at about 30 % more time per die.

## o1 slewed from a rail, so the trim had no room

- **Failed:** code (4,2) took 23.3 ns at tt, 27 C, 3.3 V, vcm 0.3 V and 26.6 ns at
  tt, 125 C, 2.5 V. Before each step o1 rested at a rail (0.03 V or cs) and
  ramped about 0.8 V on the 2 uA that 10 mV buys, while stage two and the
  inverters took 2 ns.
- **Attempt 1, kept:** a clamp cell on o1 that refers to stage two itself. A
  follower from cs with its gate on o2 lifts a low o1 until stage two takes its
  current back, and a diode from o1 into o2 carries the excess once stage two
  has pulled o2 down. Both are off at the trip point. The tt delay fell to
  12.0 ns, but trip_code_shift was 2.4 mV (the pair at L 0.5 um gave the first
  stage a gain of about 76). All figures in this entry are from the delay and
  trip decks on the schematic, `signoff sim ... --corner tt` or `--corner ss`
  with `--at temp=125 --at vdd=2.5 --at vcm=0.3`, or from copies of those decks
  with one size changed.
- **Attempt 2, kept:** pair length 1 um. trip_code_shift 0.95 mV, but at ss,
  125 C, 2.5 V the edge on which o1 leaves the diode clamp took 17.3 ns: o1
  rested 0.3 V above the switching point, because stage two in triode sank
  I1 + I2 with o2 at 0.09 V.
- **Attempt 3, dropped:** a 10 um diode rested o1 0.2 V higher instead of
  0.3 V but added Miller capacitance (17.6 ns). A wider stage two (12u/0.5u,
  24u/0.5u) was slower (17.7 and 22.6 ns), for the same reason.
- **Attempt 4, kept:** stage two at 3u/0.5u (the same W/L, a quarter of the
  gate) and the threshold device at 1u/0.45u: 13.3 ns at ss, 125 C, 2.5 V.
- **Attempt 5, kept:** the pair at 20u/1u a unit (40 um^2 a side): 13.1 ns, with
  offset sigma 1.97 mV over 30 seeds and trip_code_shift 1.05 mV.

## The output stage's threshold followed VDD

- **Failed:** after the clamps, the edge on which n1 rises on the 2 uA bias
  took 0.8 to 0.9 ns longer at 3.6 V than at 2.5 V at ss (for example 8.43 ns
  against 7.51 ns at code (7,3), -40 C), so the worse edge at 3.6 V exceeded the
  worse edge at 2.5 V.
- **Why:** n1 fed an inverter whose PMOS (0.5u/0.4u) was strong enough that its
  threshold rose with VDD.
- **Fix:** the inverter's PMOS is 0.3u/1u, so four times its current at 3.6 V moves
  its threshold by under 0.1 V, and a small buffer follows it. To keep OUT's
  polarity with the extra stage, o1 now sits on the inp side of the pair. The
  edge whose o2 rises on I2 is now the slower one at every code, and it is faster
  at 3.6 V than at 2.5 V at ss at every code and temperature run (24 cases).

## First floorplan of the drawn core loaded o1, dio and o2

- **Failed:** the first drawing of lk_core (a Metal3 trunk for every net at the
  right edge, the stage-two DAC units spread through the unit array, the code
  inverters in the mirror's row) put 85 fF of wiring on o1, 87 fF on dio and
  115 fF on o2 (`signoff extract signoff/lk_core.toml`). On the extracted core
  the delay bench gave 61.8 ns rising (vcm 0) and 72.5 ns falling (vcm 0.3 V)
  at tt, code (4,2)
  (`signoff sim signoff/lonknob.toml delay --corner tt`), against 23.3 ns on the
  schematic of that circuit, which estimated 4 fF of wiring on each of the three.
- **Why:** every Metal2 track ran from its pins to a trunk 20 to 50 um away, and
  o2 ran through five rows of the array, next to other tracks 0.25 um away.
- **Fix:** trunks at the mean of their pins, stage two in the middle of the
  mirror's row, the stage-two units in the two array rows nearest it, the code
  inverters at the bottom, and o1, dio, o2 and the inputs on the tracks next to
  their devices. The same circuit then had 15.8 fF on o1, 26.3 fF on dio and
  15.2 fF on o2, and 23.15 ns at tt (falling, vcm 0.3 V). On the clamped circuit
  a free track beside each of those nets took the delay from 11.19 ns to
  10.82 ns (rising, vcm 0; 9.25 ns on the schematic) for 8 % more area.

## First DRC of the drawn core

- **Failed:** the kit's deck found 46 Gat.d and 46 Cnt.f errors, 18 LU.a errors
  and, later, one M2.d error (`signoff run signoff/lk_core.toml --only drc,lvs`).
- **Why:** the gate bar that joins a device's fingers started at the top edge of
  its active area; in the 9-unit array rows the middle units lay over 20 um from
  the ntaps at the row ends; a track with one pin under its own trunk was
  shorter than Metal2's least area.
- **Fix:** the gate bar starts where the PCell's fingers end (0.18 um above the
  active area), every array row has ntaps either side of its middle column, and
  every track is at least 0.8 um long.

## Two layout runs at once broke the kit's PCell library

- **Failed:** in one `signoff run signoff/lk_core.toml` the layout fault's build
  stopped with `FileNotFoundError: /tmp/bondpad_code_pre.py` while loading the
  kit's PCell library, so the fault was not caught (a failed build is no catch).
- **Why:** the library writes preprocessed copies of its PCell code under fixed
  names in the temporary folder and deletes them; the two faults' builds ran
  `make layout` at the same time and deleted each other's files.
- **Fix:** layout/lk_core.py gives each run its own temporary folder. Four runs
  at once then all finished, and two more whole runs of lk_core.toml passed.
- **Open:** delay_chosen is still met (23.39 ns against 25 ns). The project row
  supply_order (the supply bench: worst delay at 3.6 V over that at 2.5 V at the
  chosen code, every corner, -40 and 125 C) now holds 2.5 V to be the slower
  supply; it reads 1.226 at ff, 125 C (`signoff sim signoff/lonknob.toml supply
  --corner ff --at temp=125`) and is pending until P5's output stage lands.

## Operating points that fail at node ibias

- **Failed:** in `make train-reduced`, sf seeds 1, 2 and 4 stopped with "Transient
  op failed, timestep too small" and "trouble with node ibias" after dynamic
  gmin, true gmin and source stepping had failed, at codes with DAC legs off.
  Seeds 1 and 2 failed in a guess sweep only, seed 4 in a coarse sweep and in a
  transient as well (sweep logs of the seeds_sf runs).
- **Why:** not found. Nodesets on ibias, cs, dio, o1 and o2 brought the first
  operating point of the ss nominal die from 890 to 49 iterations, but the
  next analyses in other states took 400 to 550 again (ngspice by hand with
  `rusage`), so the bias network and the high-gain nodes are both involved.
- **Workaround:** a guess sweep that fails leaves no OUT to test, so the search
  runs the coarse sweep instead. The sweep bench now excuses exactly that
  failure (the next analysis has the coarse sweep's rows) and still fails on any
  other (tests/cases/sweep/guess_failed.log, dc_failed.log). The records of sf
  seeds 1 and 2 were read from their logs with that rule; seed 4 is left out of
  the training, and fs seed 4 with it, so that both corners hold seeds 0-3. Open in signoff/pending (sweep_convergence).
- **Then:** the first CI run on this circuit lost ff held-out seeds 1, 6 and 8
  the same way, in a transient's operating point (code (2,1), -40 C, for seed 1),
  so the failure is not only the guess sweep's. That analysis, run alone from
  the same header and cells, failed with a 1 GOhm resistor on ibias, a nodeset
  on ibias, gmin 1e-10, itl1 300 and trapezoidal integration, and passed with
  `rshunt=1e12`. rshunt is back in the [spice] options; F3's keepers stay, and the
  cause stays open (signoff/pending, rshunt_in_options).

## A small core left no room for the stock power grid

- **Failed:** a trial floorplan of the trim register with a 55 um core (90 um die)
  stopped the stock flow at pdngen with PDN-0185: too little width for the
  TopMetal2 straps with their 13.6 um offset (the stock flow run by hand).
- **Why:** the platform's grid is drawn for large blocks (ring, and TopMetal1 and
  TopMetal2 stripes at a 75.6 um pitch), and 40 cells need only about 1,060 um^2.
- **Fix:** a 140 um die with a 105 um core at a placement density of 0.3. The
  flow bench then routed it with no violation and 0.175 ns of worst hold slack
  (`signoff sim signoff/lonknob.toml flow`).

## The register's simulation spent before the transient

- **Failed:** the whole-circuit deck was planned as a DC sweep at the loaded
  code, then the transient. In a probe deck (ngspice 45 by hand, the register in
  d_cosim with simulation "ivlng"), any analysis before the transient, an `op`
  or a `dc` sweep alike, left the transient's register dead: ngspice printed
  "This VVP simulation has already run and can not be reused" and "mismatched
  XSPICE/co-simulator input counts: 4/0", and the outputs stayed at 0 with no
  error.
- **Why:** d_cosim starts the co-simulator anew for every analysis, and Icarus'
  libvvp runs only once in a process. In an operating point d_cosim never runs
  the register either: its outputs are 0 there, so a DC sweep would have seen
  code (0,0), not the loaded one.
- **Fix:** one transient holds everything. It stops after the latch and after
  each of 14 search steps of 200 ns (`stop when`, `alter vtrip`, `resume`), so the
  trip point is found by bisection with the code held by the register, and both
  edges follow at that trip point. At (6,1), tt, 27 C, 3.3 V, vcm 0 the search gave
  0.833 mV against the delay bench's DC sweep at the same code (0.825 mV, 50 uV
  steps), and the delays agree within 0.04 ns on the schematic (8.76 and 7.13 ns
  against 8.72 and 7.10 ns) and within 0.11 ns on the extracted core (10.68 and
  7.63 ns against 10.65 and 7.52 ns), from `signoff sim signoff/lonknob.toml whole
  --corner tt` and the delay bench at `--at tail_code=6 --at s2_code=1 --at vcm=0`,
  each with and without `--schematic`.
- **Also:** ivlng sets every register input to 0 before the simulation starts,
  so rst_n held low from time 0 is no falling edge and the asynchronous reset
  never acts (the probe's outputs stayed 0 through the reset). The tester
  pattern starts rst_n high and pulses it low from 10 to 40 ns.

## The Verilog-A model missed 15 % at some codes

- **Failed:** the first model bench (one characterisation transient a code with
  the input held at -100, -10, +10 and +100 mV, o1's slope halfway to vsw, stage
  two's from o2's slope at vth) fitted code (4,2) within 15 % at tt, ss and ff,
  but over all codes at tt its errors ran from -36 % (code (1,3), rise) to
  +26 % ((7,3), fall), with +367 % at (7,1), fall; the model of codes (0,0) to
  (0,3) found no operating point, which stopped the 32-code model deck; and the
  bench took about 7 minutes of a core at tt. Run: `signoff sim
  signoff/lonknob.toml model --corner tt` on the extracted core, 3.3 V, 27 C,
  vcm 0.3 V.
- **Why:** a fit of slopes at single points, then applied to a whole edge, left
  each segment of the delay to chance; and the model's clamps, a square law
  with a softplus and an `if` in stage two, gave the operating point a kink and
  nothing to start from at low tail current.
- **Fix, kept:** each edge is three segments, timed in the delay bench's own
  transient of every code with o1 and o2 saved: s1, input at the trip point to
  o1 at vsw; s2, o1 at vsw to o2 at the output stage's threshold vth; s3, vth to
  OUT at VDD/2. The model (model/lk_comparator.va) brings o1 and o2 out as
  ports, starts every code's transient from the levels measured at -100 mV
  (.ic, uic, one ngspice process for all codes) and is timed at the same
  points. Each code's parameters come from its own levels and gains, then each
  segment's own parameter is stepped until the model's segment meets the
  transistors' (lonknob/model_fit.py). Stage two blends its two sides with a
  tanh, and every softplus is written so that no exponential overflows.
- **Attempt 1:** vth and vsw as o2 and o1 at the trip point, read from the trip
  sweep. vth came out between 0.42 and 1.14 V from code to code at tt: o2 moves
  0.45 V per 0.1 mV step there, so the reading is an interpolation across a
  jump, and s2 and s3 were split at random. Kept instead: vth from one fine
  sweep (1 uV steps) across the first code's trip point, o2 where OUT is at
  VDD/2 (0.697 V at tt, 0.785 V at ss, 0.576 V at ff; the threshold stage does
  not depend on the code), and vsw per code as o1 where o2 is at vth.
- **Attempt 2:** s1 of the falling edge on its own. It is 0.0 to 0.7 ns at most
  codes and negative at some (o1 starts 15 to 25 mV below vsw, and the input
  step's kick through the pair carries it across within the 1 ns input edge),
  so nothing could be fitted to it. Kept: on the falling edge s1 and s2 are
  fitted together, by stage two's pull-down.
- **Attempt 3:** r2 from stage two's gain at the trip point (r2 = a2 / gm2). At
  the +100 mV level o1 sits only 20 mV below vsw, so the pull-up there is a few
  uA, less than r2 drew at o2's 1.7 V: o2's high clamp would have had to push
  (-4.5 uA at (4,2), tt). Kept: r2 holds o2 at its +100 mV level with 10 % of
  the pull in the clamp.
- **Attempt 4:** the pull-down's limit set by the -100 mV level (the diode's
  current plus r2's). It then saturated at a few uA, o2 fell at that current
  into c2, and the falling edge at tail code 0 missed by 21 to 84 % (tt, ss,
  ff). Kept: the pull-down is free, and o2's low clamp takes the excess at
  -100 mV, as the NMOS's triode region does.
- **Attempt 5:** each parameter scaled by the ratio of its segment, model to
  transistors. Code (4,2) converged in 10 model runs with overshoots; kept
  instead: steps by the log-log slope of the last two runs, at most 20 runs,
  each code keeping its best, then one run of those.
- **Result:** delay_err_pct 0.41 % at tt (worst (0,3), rise), 3.14 % at ss
  ((0,3), fall), 0.74 % at ff ((0,3), rise), from `make model-sweep`
  (runs/model-sweep.md, docs/delay-vs-code-model.png). The bench took 155,
  147 and 143 core-seconds (tt, ss, ff; its model_core_seconds, ngspice and
  Python) with the three corners side by side on the shared machine, against
  244, 236 and 222 s of wall time in a first run under a heavier load: 66
  analyses of the transistors in one process (32 trip sweeps, 32 delay
  transients, the first code's fine sweeps) and 12 to 21 model runs of all
  codes, each under a second.
- **What the figure shows:** the model is fitted to the segments of the same
  transient that gives the transistors' delay, so model_agreement shows that
  the model's equations, run by ngspice from the measured pre-step state,
  reproduce every code's three segments; it is not a prediction at another
  overdrive. Some fitted values are effective rather than physical: gm1 absorbs
  the input step's kick through the tail node (o1 drops about 50 mV within 2 ns
  of the rising step at tail code 0, which the model has no path for), so it
  is 15 to 32 uS at tail code 0 depending on the stage-two code, and the
  pull-up limit iup is 2 to 5 times I2.
- **Fault A:** the model's own test reads the transistors' per-code figures,
  which the bench writes to model.json before its model test. With
  tests/faults/tail_legs_swapped.patch applied to a copy (`make layout`, then
  `make model-check`) the model still agrees with the faulty circuit (0.51 % at
  tt) and the check fails with 36 steps against the order, e.g. "rise delay is
  not monotonic in tail code at s2 code 2: 9.404 ns at tail code 3, 16.07 ns at
  4"; on the clean tree it passes (0 steps).

## The model was judged on the transient it was fitted to

- **Failed:** the model bench of the note above fitted each code's parameters
  to the segments of the very 10 mV transient whose delay model_agreement then
  compared, so its 0.41 % (tt) showed only that the fit had converged, not that
  the model predicts anything.
- **Fix, kept:** the bench now runs a second transient of the transistors per
  code, the same step at 20 mV of overdrive (`alter @vstep[pwl]` after the delay
  transient, then the fixture's 10 mV step back), and fits only to that one and
  to the DC figures (trip sweep, vth, vsw, gains, the settled levels at -100,
  +20, +100 and -20 mV). The fitted model alone is then run at 10 mV and
  compared with the transistors' 10 mV transient, which the fit does not read.
- **Attempt 1:** the model as it was (square-law clamps with knees, stage one's
  gm1 stepped for s1), fitted at 20 mV. delay_err_pct 15.77 % at tt, over the
  15 % limit: the model's rising s1 was 13 to 21 % too long at 10 mV (17.27 ns
  against 14.30 ns at (0,0)). The transistors' s1 grows only 1.31 times from 20
  to 10 mV (10.88 to 14.30 ns at (0,0), tt) and 1.68 times from 20 to 5 mV, near
  OD^-0.39, where charging o1 on the pair's current alone would give OD^-1.
  Run: `signoff sim signoff/lonknob.toml model --corner tt`.
- **Attempt 2:** a pole for the mirror (half the pair's current through a lag),
  fitted together with gm1 from a third transient at 5 mV. The lag's delay
  grows as ln(I1 / (gm1 OD)), which by itself gives s1 a 5-to-20 mV ratio near
  1.8, above the transistors' 1.68: the fit ran the pole out to 33 ns at (0,0)
  and the model no longer crossed vsw at 20 mV. Dropped (a development loop on
  the saved tt log of attempt 1's transistor run).
- **Attempt 3:** the pair's tanh limit i1 fitted from the same 5-to-20 mV
  ratio. At (0,0) it asked for 0.42 uA against the tail's 4 uA; with that
  limit the square-law clamp knees could not be solved from the +-20 mV levels
  (vonh came out at -0.30 V) and the model oscillated between its clamps
  (o1 and o2 above VDD). Dropped, with the 5 mV transient.
- **Attempt 4, kept:** the clamps as the devices are, below threshold: each an
  exponential in o1's distance from o2, with its slope (V an e-fold) solved in
  closed form from the -100 and -20 mV levels (high clamp) and the +100 and
  +20 mV levels (low clamp), `limexp` in the Verilog-A; the pair's gm1 that of a
  weak-inversion pair (I1 / 70 mV), so that its tanh limits where the pair
  does, and o1's capacitance c1 the part stepped for s1. The clamp's current
  then still helps o1 away from its level at the start of the rising edge, at
  any overdrive, which is what makes s1 grow less than 1 / OD. Result at 10 mV:
  delay_err_pct 9.63 % at tt (worst (0,3), fall), 13.31 % at ss ((0,3), fall),
  4.18 % at ff ((4,3), rise), `make model-sweep` (runs/model-sweep.md,
  docs/delay-vs-code-model.png). The rising edge at s2 code 0 is the model's
  weak side (5 to 8 % long at tt, 9 to 12 % at ss). The transistors' part of
  the bench took 196, 176 and 174 s with the three corners side by side (its
  model_transistor_seconds: 32 trip sweeps, 64 transients, the first code's
  fine sweeps), about 210 to 230 s with the model runs.

## A bench's time read through a link

- **Failed:** the clean-clone CI run of 74373e5 printed 1134 core-seconds for
  the whole bench, whose one ngspice run took 36 s (its deck written at
  19:24:42, its log at 19:25:18; 38 to 42 s run alone, idle or with seven busy
  cores).
- **Why:** lonknob/bench_times.py took a run's span from its files'
  modification times and followed links: d_cosim's link to build/lk_trim.vvp
  brought in the time `make` wrote the register, at the start of CI.
- **Fix:** a link counts by its own time (lstat); a test with a link to an
  older file. The same run's table read again gives 35 s for the whole bench
  and 8,745 core-seconds in all.

## make demo failed in a clean clone

- **Failed:** `make demo` in a clean clone of 56da2f5 with an empty HOME stopped
  at "schematic of lk_core: there is no file build/lk_core.sp" in all five runs
  of the chosen bench. With the model and the core built first (`make all
  layout`), the chosen bench ran, but `python -m lonknob.select` rejected the
  example die "typical" at 115.5 sigma beyond the training span of vcs_0 and
  exited 3.
- **Why:** the target depended on nothing, while the chosen bench simulates the
  drawn core (its GDS, extracted by signoff, and build/lk_core.sp, which LVS
  compares it with) and loads the Verilog-A model. The example file had been
  typed in for the first circuit (vcs_0 1.312 V against 1.433 V on the present
  tt die), and no run of CI read it, so nothing showed the change.
- **Fix:** `make demo` depends on build/lk_comparator.osdi and `make layout`.
  The example file is generated by `make demo-dies`: the signatures bench (the
  chosen bench's own signature read, alone) on the extracted core, nominal dies
  at tt, ss, ff, sf and fs. On the nominal tt die the schematic gives the same
  four signatures to 1 uV, as a DC read through a capacitance-only extraction
  should. CI runs `make demo` after `make test`.
- **Run:** `make demo` in a clean clone of c76e81a with an empty HOME, rc 0 in
  42 s: the tt die trimmed to (3,2), 14.22 ns worst, and all five example dies
  in range.

## The sweep spent its time in fresh operating points

- **Failed:** one die's sweep took 231,419 Newton iterations (tt seed 1), about
  190 analyses each starting from a fresh operating point of 400 to 1,800
  iterations; the held-out bench was 16,106 of 19,614 core-seconds in a
  clean-clone CI run on a slower machine, about 2.7 hours on two cores.
- **Why:** every analysis of ngspice starts from an operating point of its own,
  and this circuit's needs gmin stepping from a cold start (PSP has no voltage
  limiting); per code and condition the old deck ran a trip sweep and a
  transient, and per code two current transients.
- **Fix:** the tester's order (lonknob/tester.py). A DC run reads the
  signatures and then, at each delay condition, every code's trip point in
  Gray order; each search's operating point starts from the neighbouring
  code's solution (every net carries a nodeset parameter, set by alterparam
  and reset), with the changed bit's own nets (its shifter, shifted line and
  DAC leg, found from the netlist) taken from the all-ones or all-zeros state,
  so no latch is seeded in the state it leaves. A transient run then steps all
  32 codes in Gray order in one transient a condition: 27 C, 3.3 V for the
  currents, -40 and 125 C at 2.5 V for the delays, with windows of 1.5 times
  the predicted delay and 5 ns more. The numbers below are ngspice runs by
  hand on the headers and cells of `signoff sim signoff/lonknob.toml sweep
  --schematic` (no rshunt unless said), counted with `rusage`.
- **Attempt 1, trip points from a slow ramp in the transient (dropped):** a
  one-way ramp crosses late by 0.17 mV at 0.5 mV/us, 0.055 mV at 0.1 mV/us and
  7.6 uV at 0.01 mV/us (125 C, nominal tt die); the mean of an up and a down
  ramp at 0.5 mV/us came within 0.006 mV of the slowest ramp. But the code
  change and two crossings cost 1,200 to 1,700 iterations a code (trapezoidal
  rule, four codes), 38,000 to 54,000 for 32 codes at one condition.
- **Attempt 2, DC trip searches from the neighbour's solution (kept):** a
  22-point search costs 100 to 140 iterations with the seed, 600 to 890
  without. Seeding the neighbour's solution alone, with the changed bit's
  shifter in its old state, saved almost nothing (617 to 893); the all-ones
  and all-zeros states for that bit's nets brought it to 105 to 140. The trip
  points are today's to the last digit (same 0.1 mV grid). With the
  signatures and the states, the DC run is 9,000 to 12,000 iterations a die.
- **Attempt 3, the delay transients' integration (trtol 5 kept):** the gear
  rule at today's 1 ns step costs 2,580 iterations a code; with the step free
  (20 ns), 1,300, but 1.2 to 2.2 % faster than the same deck at a 0.1 ns step.
  With the trapezoidal rule, on the five dies below, against the 0.1 ns deck:
  trtol 3, 0.63 % RMS and 1.67 % worst, 42,400 iterations a condition; trtol
  4, 0.75 and 2.19 %, 39,500; trtol 5, 0.85 and 2.36 %, 37,400; trtol 7,
  1.03 and 2.96 %, 35,600, and one condition of ten collapsed (time step to
  1e-19 s at node ibias). Today's deck is 1.40 % RMS and 2.66 % worst from the
  0.1 ns deck. Not helping: 5 to 20 ns code edges, itl4, looser Newton
  tolerances (5 %), a larger chgtol (2.4 % error at 1e-13); xmu moves the
  error but not the count.
- **Attempt 4, the current transient (gear, trtol 15 kept):** gear at trtol 7
  costs 30,000 iterations for the 32 codes, at 15 25,000, and neither
  collapsed on 24 dies (8 each at tt, ss and ff); trtol 30 costs 21,900 and
  collapsed on 7 of 24; backward Euler with the LTE switched off (trtol 1e5)
  costs 6,600 but collapsed on 11 of 24; the trapezoidal rule read currents
  115 % off, its ringing. The settle times (800 ns after a code change, 400 ns
  after the output flips) leave 0.003 % against settles of 1.5 and 1 us.
- **Collapse:** a transient whose step still collapses is continued from its
  first unfinished code in a run of its own (lonknob.sweep.transients); on the
  nominal tt die with trtol 7 the cold transient collapsed after 21 codes and
  the other eleven took 11,816 more iterations.
- **Result:** about 110,000 iterations and 75 operating points a die, against
  231,419 and about 190, and 140 to 190 s a die with seven or eight dies at
  once on this machine. Each of the 96 code changes, 32 output flips of the
  current transient and 128 delay edges costs 300 to 400 iterations at the
  tolerances that keep the figures, so 100,000 is missed by about 10 %
  (signoff/pending, sweep_iterations).

The new deck against today's (both decks' own runs, `signoff sim ... sweep
--schematic`, today's at 56da2f5, and today's deck with its step set to 0.1 ns
in a copy; delays in %, largest and RMS over 32 codes and four figures):

| die | iterations | operating points | signatures, largest difference | currents, largest difference | delays against today's deck | today's deck against the 0.1 ns deck | new deck against the 0.1 ns deck |
|---|---|---|---|---|---|---|---|
| tt nominal | 110,001 | 75 | 3 uV | 0.017 % | 2.96 / 1.05 | 2.52 / 1.43 | 1.79 / 0.80 |
| ss nominal | 109,966 | 75 | 10 uV | 0.018 % | 2.54 / 0.95 | 2.23 / 1.24 | 1.73 / 0.75 |
| ff nominal | 111,752 | 75 | 10 uV | 0.018 % | 2.88 / 1.08 | 2.66 / 1.49 | 1.61 / 0.81 |
| tt seed 1 | 110,508 | 75 | 3 uV | 0.018 % | 2.80 / 1.07 | 2.44 / 1.42 | 1.91 / 0.79 |
| tt seed 2 | 110,144 | 75 | 10 uV | 0.018 % | 3.11 / 1.06 | 2.52 / 1.40 | 1.70 / 0.81 |
| all five | | | | | 3.11 / 1.04 | 2.66 / 1.40 | 1.91 / 0.79 |

The new deck's figures are the records of the final `make train` (145
records, none failed); today's and the 0.1 ns deck's are their own runs of the
same dies. The delays are not within 0.5 % of today's, because today's 1 ns
step is off by up to 2.7 %; the new deck is closer to the 0.1 ns deck than
today's on every die, in RMS (0.79 against 1.40 % over the five) and in the
worst case (1.91 against 2.66 %). The
signature and current differences are rshunt's, which today's deck still had:
the new deck on the tt die with rshunt put back reads the signatures to the
last digit and the currents within 0.006 %.

## The trim draws more current than the fixed code

- **Failed:** the stretch row current_saving (mean held-out current at the
  chosen codes at most 0.70 of the fixed code's) is missed, and the README said
  that each die draws only the current it needs. In runs/train.md (`make
  train`, selection without layout ratios) the specification's max-margin rule
  gives 1.485 of the fixed code (1,2)'s 24.15 uA on the held-out dies (1.498 at
  ss and tt, 1.459 at ff).
- **Why:** every current is a ratio of the bench's 5 uA, so the current a die
  needs varies little: delay at a given code moves about 10 % between process
  corners and under 1 % between dies of a corner (0.94 % about the corner
  mean, runs/train.md). The fixed code is the least current that meets 25 ns
  on every training die, so it is the slowest corner's own least-current code,
  and a die at ss can never do better than 1.0. At code (1,2) the worst delay
  of the nominal dies is 23.4 ns at ss, 21.8 at tt and 20.3 at ff; no die meets
  25 ns at tail code 0 (28.3 ns at best, ff). 7.06 uA of the 24.15 (the 5 uA
  bias through the reference, the output stage's 2 uA threshold source) flow
  at every code. The best ratio any rule reaches on the nominal dies is 1.000
  at ss, 0.875 at tt and 0.750 at ff, 0.875 on average; a corner mean of 0.70
  is out of reach at ss by construction and at tt and ff by these currents.
  The max-margin rule trades current margin (at least 14 % at every code,
  51.3 uA at most on the nominal tt die) for delay margin, so it sits near 1.5.
- **Attempt 1, least current with a guard band (a selection mode):** the
  least predicted current among codes whose predicted delay times (1 + g)
  meets 25 ns, g the held-out RMS delay error (1.37 %): 0.917 (1.000 at ss,
  0.875 at tt and ff), every held-out die meeting both limits (30 of 30).
- **Attempt 2, median current among the eligible codes:** 1.471 (1.494, 1.459,
  1.459), 30 of 30 meeting both limits.
- **Attempt 3, finer stage-two DAC steps (a study, runs/current-range.md):**
  stage-two legs of 2 and 4 units instead of 3 and 6 (I2 = 3, 5, 7 and 9 uA),
  simulated on the nominal tt, ss and ff dies (schematic, sweep bench): the
  fixed code becomes (2,0) at 22.11 uA and the best ratios 0.911, 1.000 and
  0.819, 0.910 on average, worse than today's 0.875, because the fixed code
  falls by the same 2 uA as the dies' needs. An interpolation of the same
  records with any DAC step gives about 0.93. The circuit is unchanged.
- **Kept:** the specification's rule stays the default; `select --rule
  least-current` and `--rule median` are there, and CI scores all three on the
  held-out dies. The stretch row stays printed with its figure.

## Delays printed from the start of a 17 us transient

- **Failed:** a rerun of the nominal tt die after `make train` gave 0.01 ns
  differences on a third of its delays, with the same Newton iterations.
- **Why:** the code-stepped transients last up to 17 us, and ngspice's echo
  prints six digits, so an absolute time past 10 us is printed to 0.1 ns, up
  to 1 % of a 10 ns delay, and the record's delay is the difference of two
  such times. The per-code deck's transients started at 0 and never met it.
  The integration figures of the attempts above carry that rounding too;
the table below them does not.
- **Fix:** each code's four times are printed from the code's own start
  (lonknob.tester.delay_body), so a delay keeps 1 ps; `make train` ran again on
  that deck (3,624 s on 8 cores, 145 records, none failed), and the comparison
  table above is from its records: against the 0.1 ns deck the five dies moved
  from 2.36 / 0.85 % (largest / RMS) to 1.91 / 0.79 %.

## The threshold leaf's first cuts

The leaf (ip/lk_thresh.sp) moves the trip point by V_n = (n - 4) I_u R without
a current through an input pin: a replica of the input pair at 1/16 of the
tail current and at the pair's current density sees I_u R steps between its
gates, and 16 times its difference current leaves one side of the pair's
mirror. A current into dio alone gives a step I / gm, which follows
temperature and tail code; the replica's current follows both, so the step
does not.

- **Failed, single replica with a class-AB output (dio sink and dio source):**
  the replica's difference of either sign went to an NMOS diode or, through a
  common gate and a PMOS diode, to a PMOS mirror into dio. 2 to 8 of 24
  mismatch seeds had no operating point at tt (offset bench, `signoff sim ...
  offset --at thr_code=...`), and the nominal die none at 27 C.
- **Why:** with the 16-finger PMOS mirror on dio, ngspice's first plain Newton
  step from zero left NaN in the kit's models, and every homotopy after it
  started from that NaN (`.option noopiter` converged the same decks). Ruled
  out one at a time on the nominal die: the polysilicon resistors (ideal ones
  failed too), the bias of the translinear pair (62 nA and a 4:1 stack failed
  too, only 0.5 uA, 8 uA of standing current in the mirrors, passed), a current
  limiter in series with the mirror, a nodeset on its gate. Without the PMOS
  mirror, or with it 1x or into a dummy node, every run converged.
- **Failed, the first cut's offset:** at the reset code the replica's random
  offset adds to the die's: offset sigma 2.46 mV against 1.76 mV (30 seeds,
  tt), from 160 um^2 pairs and 20 um^2 mirrors.
- **Fix:** two replicas that each work on one side of zero, each into a plain
  NMOS diode: replica A sees n I_u R and pulls from dio, replica B a fixed
  4 I_u R and pulls from o1, which lk_core now brings out as a port (a label
  on its existing trunk; LVS still matches). Their difference is the step; both
  outputs are NMOS mirrors, and 0 of 72 seeds (codes 0, 4 and 12) failed. The
  pairs are 640 um^2 a device and the mirrors 80 um^2. Below n = 1 replica A
  sits at its zero and its offset is no longer cancelled, so codes 0 and 1 are
  the least exact.

## The threshold leaf's operating points

- **Failed:** the nominal tt die's signatures at vcm 0.3 V came out as vcs
  1.616 V against 1.6615 V; the CI run of c56d53a then rejected the tt die in
  the chosen and supply benches, lost 3 of 30 offset seeds and 8 of 48 clamp
  runs.
- **Why, first part:** not a second solution. The plain Newton step of that
  operating point left NaN, gmin and source stepping failed after it, and
  ngspice's last resort, a transient from zero, takes every source at its
  time-0 value: the fixture's step source sits at -100 mV there, so the
  "signature" was read with the input 100 mV low. `.option noopiter` does the
  same for an `op` (not for a DC sweep), which is why the deck with noopiter
  gave the same wrong figure. Found by printing v(inp) in both decks:
  0.2 V against 0.3 V.
- **Why, second part:** on the nominal die at vcm 0.3 V, the step reference's
  source switches with keepers (as in the tail DAC) left the NaN; an ideal
  resistor in place of XRD, or a current-steering DAC, converged in about
  1,600 iterations. With the steering DAC, cold corners still lost operating
  points (ss and ff, -40 C, tail code 7, 1 and 2 of 16 clamp runs): taking the
  leaf's two outputs off dio converged every one of them, so the trouble sat
  in the mirrors that meet there.
- **Fix:** the step reference is a current-steering DAC (every unit always
  runs and is switched to gd or to vss); replica B's mirror into dio runs its
  PMOS pair at 16 times the replica's current (a 16x NMOS into a PMOS diode,
  then 1:1) instead of 1/16 of it; every deck that holds the leaf sets
  `.option rshunt=1e10`, 10 GOhm from every node to ground (benches/fixture.sp,
  benches/whole.sp). The check was a set of cold ff operating points (the
  cases that had failed, each its trip sweep and the transient's starting
  point, gmin stepping failures counted): 22 failures with the PMOS pair at
  1/16, 2 at 16 times. The delay bench at (tail 7, stage two 0, -40 C,
  2.5 V), ss and ff, still lost its transient's operating point with
  rshunt 1e12 (both) and 1e11 (ss), not with 1e10; at tt (stage two 3) the
  trip sweep then lost its switching point ("trouble with node ibias"), which
  200 Newton iterations a sweep point (`itl2=200`, 50 by default) passed,
  where gminfactor 2, 3 and 30 had not. `noopiter` is used nowhere.

## The leaf starved dio at a large input

- **Failed:** with replica A pulling from dio and replica B pulling from o1,
  the delay bench at ss, 2.5 V, vcm 0.3 V lost its rising edge inside the
  70 ns window at -40 C (tail codes 0 and 7), and at 125 C tail code 0 took
  44.8 ns against 34.4 ns without the leaf (`signoff sim signoff/lonknob.toml
  delay --corner ss --at tail_code=0,7 --at temp=-40,125 ...`, schematic).
- **Why:** at reset A pulls I1 tanh(5 mV / 2 n U_T), about 0.07 I1, from dio at
  every input. With the input 100 mV below the trip point the pair's dio side
  carries about 0.05 I1, so dio fell to 0.07 V (printed in the run's operating
  point) and the mirror had to come back from off.
- **Tried:** a wide NMOS diode in series with A's pull, so that it turns off
  with the mirror: W/L 32 kept the edge but left 35.0 and 44.8 ns, and A's
  pull left saturation at the top code (step 26.1 mV at tail code 0 against
  29.5 mV at (4,2), 11.5 %, threshold_code_independence); W/L 256 held the
  step (0.65 %) and slowed tail code 0 to 42.4 and 52.1 ns.
- **Fix:** B pushes its current into dio through a PMOS mirror instead of
  pulling from o1. At reset the two meet at dio and cancel, so dio, its
  signature (vdio_0 0.79285 V against 0.79176 V without the leaf, nominal tt)
  and its recovery are as without the leaf: 36.6 and 17.7 ns at 125 C (tail
  codes 0 and 7) against 34.4 and 17.3 ns. Only codes above 4 leave a net
  pull. B's mirror draws 0.15 I1 more supply current at every code.

## Held-out sweeps with the threshold leaf

- **Failed:** in the clean-clone CI run of c56d53a (the leaf's first cut,
  replica B pulling from o1), 2 of the 30 held-out dies' sweeps stopped and
  heldout_delay_rms printed no delay_err_ms on any die; the chosen and supply
  benches rejected the tt die (the step source's time-0 value, above), offset
  lost 3 of 30 seeds, the model bench read o1 under its old name
  (xdut.xcore.o1, now a port: xdut.o1) and clamp_settles lost 8 of 48 runs.
- **Failed again** with B pushing into dio (two ff seeds, `signoff sim
  signoff/lonknob.toml heldout --corner ff --samples 2`): code (1,2)'s rising
  edge at 125 C left its window on both dies, and the codes that follow a
  tail code change in the Gray order were slow: (3,0) 32.4 ns against 15.1 ns
  for (3,1), (6,0) 17.1 against 12.8.
- **Why:** the replicas follow the tail code, and at the reset threshold code
  their output diodes carry I1 / 16 x tanh(5 mV / 2 n U_T), 10 to 40 nA at tail
  codes 0 and 1, so their gate lines settle in hundreds of nanoseconds; the
  tester gave each code 400 ns. Until A and B settle, their difference is an
  offset that eats the 10 mV of overdrive.
- **Tried:** 4u/8u mirror units for A and B (32 um^2, for the step's
  matching): the whole bench then searched the trip point at threshold code
  12 before the leaf had followed the register (trip -0.002 mV, no rising
  edge), and at the reset code the gate line's time constant is about 5 us.
  Back to 1u/2u.
- **Fix:** the tester settles 2 us (TAIL_SETTLE) after a tail code change,
  400 ns after a stage-two code change as before (lonknob/tester.py).
- **Since:** the leaf now has an enable (thr_en, reset 0) and is off in every
  run of the specification's rows, so nothing follows the tail code slowly;
  TAIL_SETTLE is gone and every code settles 400 ns (SETTLE), as before the
  leaf (see "The leaf live at its reset code").


## A signature read off a transient operating point

- **Failed:** in `make train-threshold`, the ss die of seed 12 printed no
  vdio_0: the new check in lonknob.deck.held_read found the input step at
  -0.1 V instead of 0 during that read (the first training of the same leaf,
  without the check, had a mean vdio_0 6 mV below the mean vdio_300 over its
  28 dies, where the two differ by 0.05 mV on a nominal die).
- **Why:** the read's operating point failed plain Newton and gmin stepping,
  and ngspice's last resort, a transient from zero, converged with the step
  source at its time-0 value and printed no error; the retries only ran when
  the plot held no v(out).
- **Fix:** every signature read and vthr is retried (gminfactor 3, then 30)
  while the input step is off 0 as well (`attempt(..., held=True)`), and a read
  still off after that fails the run with a fatal line instead of printing a
  wrong signature. The rerun of that seed's record passed on its first retry
  (`rec retry sig_vdio_0 gminfactor=3`).

## Held-out threshold searches

- **Failed:** one held-out die's threshold figures (its six reads, then the
  trim's searches at 2.5 V, -40 and 125 C) take about 100,000 to 170,000 Newton
  iterations against the budget of 10,000 (signoff/pending).
- **Attempt 1:** each trim search starts with its fine sweep around the die's
  predicted trip point (V_0 plus the predicted step) instead of the previous
  code's trip point, which was 10 mV away, so that no search needs the coarse
  sweep. One condition's trim (the threshold bench at 27 C, 3.3 V) took 38,800
  to 46,800 iterations on the five nominal dies (`signoff run
  signoff/threshold.toml`, by hand), against 47,148 at tt before. What is left
  is the operating point each DC sweep starts fresh (gmin stepping on a cold
  die), which the tester's seeded searches (lonknob/tester.py) avoid with
  nodesets; the threshold benches do not seed theirs yet.

## Cold operating points with both mirrors on dio

- **Failed:** in the clean-clone CI run of d712175, the chosen bench at tt,
  -40 C, 2.5 V lost the trip search of code (3,3) at vcm 0: the coarse sweep's
  first operating point failed plain Newton, gmin and source stepping, and
  the transient from zero that ngspice falls back on gave OUT low over the
  whole sweep ("OUT does not change between the trip search's end points").
- **Why, as far as found:** the same sweep by hand (tt, -40 C, 2.5 V, code
  (3,3), vcm 0, from -40 to +40 mV) converges with either of the leaf's two
  outputs taken off dio: B's PMOS mirror to vss, 1,596 iterations, or A's
  pull to vdd, 5,957; with both on dio it does not, nor with rshunt 1e9, more
  nodesets (dio, pb, xa, xb) or noopiter. Two large, equal and opposite
  high-impedance currents meet a diode that carries little at -40 C. B's PMOS
  pair at 8u/2u instead of 32u/8u converged (14,564 iterations, through the
  transient fallback, with the input held).
- **Fix:** the leaf's own gate line (next section). The search above was
  a sweep point near the trip that lost its Newton iterations at node ibias;
  taking the leaf off dio only moved the trip between the sweep's points.
- **In the clean-clone CI run of d712175** (rc 2 after 2,716 s, `make test`
  stopped at lonknob's `signoff run`, so threshold.toml's run and `make demo`
  did not run): lonknob 18 of 25 rows; clamp_settles (48 of 48), offset_sigma
  (2.54 mV), whole, current_chosen (40.34 uA) and function_tt met; delay_chosen
  and supply_order lost tt at -40 C (above); 12 of the 30 held-out sweeps
  stopped (transients with "Timestep too small ... trouble with node ibias",
  one trip point of 2.7e9 V from a failed search), so every held-out row had
  no value; the model bench at ss ran past its 20 minutes. The benches took
  17,256 core-seconds (lonknob) and 3 (lk_core), from lonknob.bench_times on
  the run's folders. The leaf's step reference (35 units of 0.5u/32u) and
  replica tails hang about 2 pF and three keepers on the bias line, which is
  where the transients lost their step; not yet tried without them.

## The leaf's own gate line

- **Failed:** with the leaf's 35 long units, its replica tails and their three
  keepers on ibias, transients lost their time step a few nanoseconds after a
  code edge ("Timestep too small ... trouble with node ibias" in the logs of
  16 of the 30 held-out sweeps in the CI run of d712175, 12 of which stopped
  with no figures), and a cold trip sweep lost a
  point near its trip to the same node.
- **Runs, by hand, on the netlists of that CI run:** held-out die tt sample 5,
  its current transient cut at 1.6 us (it collapsed at 1.204 us, 3 ns after
  the s0 edge), and the chosen bench's coarse sweep of code (3,3) at tt,
  -40 C, 2.5 V, vcm 0. Both pass without the leaf, and with every leaf device
  that sat on ibias fed instead from an ideal copy of it (a VCVS). Both fail
  with the leaf's outputs taken off dio, and with the keepers removed; the
  transient fails with either group alone (step reference, replica tails,
  keepers) moved to the copy. A 5 pF capacitor from ibias to vdd, trtol 7 or
  the trapezoidal rule each let that one transient pass, and a 1 pF capacitor
  did not: a marginal step, not a fault of one device.
- **Fix:** the leaf takes 2 uA from ibias (two 2u/4u units, drawn 4u/4u
  ng=2), turns it in an NMOS mirror and gives it to a PMOS diode of the unit's
  W/L, ibt; all the leaf's units and keepers hang on ibt. The same two runs
  pass with it (the sweep without a single fallback past its first point).
  The supply current rises by the 4 uA of the two branches: chosen at tt,
  44.68 uA against 40.34 uA (limit 60).
- **Left:** the sweep's first point at -40 mV still falls back on ngspice's
  transient from zero at this condition, and lands on a second DC solution
  (dio 0.676 V, o1 0.961 V, cs 1.192 V, against 0.775, 0.870 and 1.246 V from
  plain Newton with gmin stepping), which a transient from it leaves. OUT is
  low in both, and the sweep's next point is back on the first solution, so
  the trip search does not see it; the held reads retry it.

## A held-out sweep stopped on its last transient

- **Failed:** with the leaf's own gate line, held-out die tt sample 1
  (`signoff sim signoff/lonknob.toml heldout --corner tt --samples 10`, by
  hand) still lost its time step in the hot delay transient at 6.04 us
  ("trouble with node ibias"), and the sweep stopped with "ngspice exited
  with 1" instead of continuing from the first unfinished code. ngspice -b
  exits with 1 when the deck's last analysis stopped short, though its script
  runs to the end; the hot delays are the deck's last transient, so only a
  collapse there stopped the sweep (a collapse in the currents or the cold
  delays had been continued).
- **Fix:** lonknob.sweep.run_ngspice reads on a code-stepped transient deck
  that exits with 1 when its last transient record ends before its stop and
  the log holds the collapse; any other exit status, or 1 with the last
  transient finished, still fails (tests/test_sweep.py, with a stand-in
  ngspice).
- **Failed too:** held-out die tt sample 5 reported a trip point of 343,988 V
  from the guessed sweep of its first hot code: a bracket in OUT, but the
  interpolated crossing far outside the sweep.
- **Fix:** a trip search counts a crossing as found only inside the sweep that
  measured it (lonknob.deck._inside); otherwise the guess falls through to the
  coarse sweep, and the fine sweep's stays unbracketed. The sweep's ends are
  kept as control variables, since a vector of the plot before a sweep is out
  of reach after it (the first cut compared against such a vector and found
  no trip point in the ngspice test of a known crossing).
- **Rerun by hand:** the same 10 tt held-out dies all finished: heldout_delay_rms
  14.14 %^2, heldout_meets 1, sweep iterations 121,400 to 129,700 a die
  (pending row sweep_iterations); current_saving 1.30 and its least-current
  rule 0.90 against the stretch bar of 0.7.

## The model bench at ss with the leaf

- **Failed:** the model bench at ss (`signoff sim signoff/lonknob.toml model
  --corner ss`, by hand with the leaf's own gate line and its time-out raised
  to 45 minutes for the run) ran its 32 block runs to the end in under 50
  minutes on a loaded machine (1,011,146 Newton iterations), past its 20, and
  its log held unexcused errors: trip searches at -40 C, 2.5 V whose guess,
  coarse and retried sweeps all lost operating points ("Transient op failed",
  "trouble with node ibias"). In the CI run of d712175 it ran past its 20
  minutes.
- **Runs, by hand** (ss, -40 C, 2.5 V, vcm 0.3 V, codes (5,2) and (6,2), a
  guess sweep of 0.1 mV steps and a coarse sweep from -40 to 40 mV each):
  without the leaf 5,339 iterations in all, no fallback; with the leaf's two
  outputs held off dio 7,029; with either output alone on dio, or both, over
  100,000 iterations and two sweeps aborted, at the first point past the trip
  and at the -40 mV start. A fresh operating point at -40 mV fails plain
  Newton, gmin and source stepping in the same way. Tried without effect: a
  5 pF capacitor on ibias, and on ibt too (the transient fallback is what
  fails); coarse steps of 1 and 0.5 mV; itl1 500 and 1,000, gminfactor 2 and
  3, rshunt 1e8, and nodesets on the leaf's nodes, dio, o1, o2 and cs. The
  "second solution" that the transient fallback lands on is the input step
  source at its time-zero value (-100 mV), not a second state of the circuit.
- **Why, as far as found:** the leaf's output is 16 times a replica's
  difference current, itself the difference of two currents 10 to 50 times
  larger, through exponential devices: a Newton step that moves xa or pb by
  tens of millivolts moves dio's current by microamps.
- **Open** (signoff/pending, model_agreement). The held-out sweeps, whose
  searches start from the neighbouring code's solution (lonknob/tester.py),
  finished at every corner with the same leaf; the model bench's searches
  start fresh. Directions: seed the model bench's searches as the tester's
  are, or give the leaf's output mirrors a gain that does not follow an
  exponential (degeneration, strong inversion).

## The delay bench's cold trip sweeps

- **Failed:** in the clean-clone CI run of ba819e0, clamp_settles had no value
  at 2 of its 48 runs: ss, -40 C, 2.5 V, vcm 0.3 V, tail code 7 with
  stage-two codes 0 and 3. benches/delay.sp's coarse trip sweep (1 mV steps)
  lost its operating point at its first point past the trip (vtrip 1 mV):
  plain Newton, gmin and source stepping and the transient fallback all failed
  ("trouble with node ibias"), so no trip point and no transient followed.
- **Runs, by hand, on that run's deck** (code (7,0)): as it stands, 46,656
  iterations and the sweep aborted; the coarse sweep run downwards from +40 mV,
  25,612 iterations with two transient fallbacks, trip 0.575 mV; gmin stepping
  in factors of 3 (ngspice's gminfactor, 10 by default), 8,796 iterations,
  no fallback, the same trip.
- **Fix:** the delay deck runs its two DC sweeps at gminfactor 3 and its
  transient at the default; the benches of lonknob.deck already retry a lost
  analysis at 3, then 30. The delay bench by hand, all 51 runs: clamp_settles
  48 of 48 (worst 1.08 mV, at the code that had failed), function_tt 11.40 ns;
  in the clean-clone CI run of 920b5b6 the same, and lonknob's `signoff run`
  ended SIGNOFF OPEN (23 of 25 rows; model_agreement and sweep_iterations
  pending).

## The leaf live at its reset code

- **Failed:** in the clean-clone CI run of d016870 the leaf, live at its reset
  code, made the signed-off comparator worse against the run of 3a4a929:
  current_chosen 44.68 uA (32.18), offset_sigma 2.72 mV (1.76), function_tt
  11.40 ns (10.82), heldout_delay_rms 15.9 %^2 (2.08), and model_agreement lost
  (the model bench at ss ran past its 20 minutes).
- **Why:** at its reset code the leaf still drew its gate line, its replica
  tails and its step reference (about 9.4 uA at tail code 3), and its
  replicas' outputs, small differences of large currents, sat on o1 and dio:
  an offset, a slower dio, and operating points that Newton could not hold
  without `.option rshunt` and nodesets.
- **Fix:** an enable, thr_en (pin, level shifter, register bit, reset 0). With
  it low the gate line is cut from ibias and held at VDD, the replica tails and
  the push mirrors are held off, the outputs are cut from o1 and dio by
  switches, and the code shifters' inputs are held low (next entry). The
  specification's rows all run with thr_en low; benches/fixture.sp and
  benches/whole.sp lost their `.option rshunt` and nodesets. The delay bench
  at tt by hand (`signoff sim signoff/lonknob.toml delay --corner tt`):
  function_tt 10.85 ns, against 10.82 ns before the leaf.
- **Also changed in the same cut:** the code is 6 bits of 0.75 mV, reset 10
  (review finding T4), and a raised threshold pushes into o1 instead of pulling
  from dio (T5).

## The off leaf's code shifters drew their leakers' current

- **Failed (by reading, before a run):** the leaf's first off state held every
  current source off, but its code shifters still followed n. A level shifter
  with its input high draws its leaker chain's current from VDD, 28 nA at
  typical and 95 nA at most (ip/lk_lshift.sp), and the reset code 10 has two
  bits high: up to 190 nA, against the 50 nA that the leaf may draw off.
- **Fix:** each code bit is ANDed with thr_en at VDDD (a NAND and an inverter,
  thin oxide) before its shifter, so with thr_en low every shifter's input is
  low. The leaf alone with thr_en low at code 10, 125 C (`signoff sim
  signoff/lonknob.toml thr_off --corner CORNER`, schematic): 5.2 nA at tt,
  2.7 nA at ss, 13.8 nA at ff from VDD and ibias together.

## The step reference's resistors were long

- **Failed:** with 91 squares of rppd (24 kOhm) each, the leaf's trip point at
  code 63 read 44.75 mV at tt, 27 C (schematic, a trip sweep by hand), so
  I_u R was 0.84 mV against 0.75 mV.
- **Fix:** 81 squares. By hand at tt, 27 C, 3.3 V, code (4,2), thr_en high
  (DC sweeps of 0.2 mV steps): the trip point at codes 0, 10, 11, 20, 40, 63
  read -7.3, 0.3, 1.3, 7.9, 22.9 and 39.9 mV; with thr_en low 0.3 mV at every
  code.

## The leaf's current at the top code (threshold_current)

- **Failed:** threshold_current, the supply current with thr_en high at code 63
  less that with thr_en low at the same bias code, is far over its 3 uA. By
  hand at tt, 27 C, 3.3 V, the input 50 mV above the trip point (operating
  points on the fixture, schematic): 7.16 uA at tail code 0, 12.6 uA at tail
  code 4 and 15.9 uA at tail code 7.
- **Why:** two parts. The leaf's standing current with thr_en high, its gate
  line (two 1 uA branches), its replica tails (2 x I1 / 16) and its step
  reference (73 units of 31 nA): 5.3 uA at tail code 0 and 7.5 uA at tail code
  4 (code 10 against thr_en low). And the push itself: to move the pair's
  balance by V_n the leaf must give o1 the pair's own difference current at
  V_n, I1 f(V_n); at code 63 (39.75 mV) that is 1.8 uA at tail code 0 and
  5.1 uA at tail code 4, about 0.25 I1.
- **Attempt 1**, the leaf as built: the figures above.
- **Attempt 2**, the gate line at a quarter (0.5u/4u unit and diode), the
  replica tails halved and the push mirrors at 32 units (a scratch copy of the
  leaf, the same runs by hand): 3.87, 9.84 and 13.2 uA at tail codes 0, 4 and
  7. The replicas then run at half the pair's current density, so their
  transfer is no longer the pair's: the trip points at codes 0 and 63 read
  -10.5 and 56.5 mV against -7.3 and 39.9 mV, a step that would no longer
  follow the pair over temperature and tail code. Not kept.
- **Attempt 3**, by analysis: the push alone, I1 f(V_n), is about 4 uA at tail
  code 3, where most dies' chosen codes lie, so no leaf that moves the trip
  point by adding current at the pair's output meets 3 uA at the top code,
  whatever its standing current. A trip shift that costs no current must
  unbalance the pair or its mirror from inside lk_core (a steered share of
  the pair's own tail, or a trimmed mirror), which the drawn core, kept
  LVS-clean and signed off, does not have.
- **Stands:** open in signoff/pending with its figure.

## The top code's delay at tail code 0 (threshold_delay_tail0)

- **Failed:** at threshold code 63 the delay 10 mV beyond the trip point took
  29.19 ns at tail code 0 against 25 ns, worst of 2.5 V at -40 and 125 C, vcm 0
  and 0.3 V (`signoff sim signoff/threshold.toml thr_extras --corner tt`, the
  drawn core extracted, the leaf schematic); 20.64 ns at tail code 1 and
  15.31 ns at the chosen code (3,2).
- **Why:** at code 63 the pair balances 39.75 mV off its centre, where its
  transfer has flattened, so 10 mV more buys less difference current than at
  the centre; at tail code 0 (I1 = 4 uA) the rising edge takes 21.4 ns even at
  the reset code (review finding T5, ss, -40 C). The leaf's push into o1
  takes no current from dio: the loss is the pair's own.
- **Attempt 1**, A pulling from dio for a raised threshold (d016870, review
  finding T5): at ss, -40 C, 2.5 V, vcm 0.3 V, code 31 of the old 5-bit
  leaf, tail code 0, OUT did not rise inside the 70 ns window.
- **Attempt 2**, a series NMOS diode in A's pull (W/L 32 to 256, "The leaf
  starved dio at a large input"): 35.0 to 52.1 ns at tail code 0, 125 C.
- **Attempt 3**, the present leaf, pushing into o1 and never pulling from
  dio: 29.19 ns at tt, the best of the three.
- **Stands:** open in signoff/pending with its figure; at the chosen code,
  the code a die runs, threshold_delay_chosen judges code 63.

## The step at tail code 0 (threshold_code_independence)

- **Failed:** the step V_T(63) - V_T(0) at bias code (0,0) is 45.85 mV against
  44.1 mV at (4,2), 3.97 % against 3 % (44.3 mV at (7,3)), 125 C, 2.5 V
  (`signoff sim signoff/threshold.toml thr_extras --corner tt`).
- **Why:** not run down on this leaf. A likely part, by reading only: the
  replica tails scale with the tail code from their own units, so any density
  mismatch between replica and pair weighs most at tail code 0, and code 63
  runs the pair furthest into its flat region, where such a mismatch shows
  most.
- **Attempts** on the old leaf (5 bits, "The leaf starved dio at a large
  input"): a series diode at W/L 32, 128 and 256: 11.5, 3.6 and 0.65 %, the
  last slowing tail code 0 by half; the old leaf as landed: 3.2 to 4.2 %.
  On this leaf one run, the figure above.
- **Stands:** open in signoff/pending with its figure. The tester reads both
  trip points at the chosen bias code, so the step's dependence on the bias
  code does not reach the trimmed threshold.

## Held-out threshold searches on the new leaf

- **Failed:** one held-out die's threshold figures (its reads and both binding
  conditions) took 12,063 and 20,605 Newton iterations on two tt seeds against
  10,000 (`signoff sim signoff/threshold.toml thr_heldout --corner tt
  --samples 2`); a cold operating point at code 63 failed gmin stepping, and
  its retries alone took 82,000 on the first cut (97,652 in all).
- **Tried** (seed 1): the reads' 27 C states passed to the trim run, a
  temperature sweep to each condition and an input sweep for the first
  search, 14,877; with a supply sweep and a third state seeded from the
  first, 10,446; that state reached by sweeping its code bits, 12,321 (a
  bit's level shifter flips mid-sweep; dropped); from a 2-point DC sweep,
  10,209.
- **Fix:** the third state is seeded from the reads' solution at code 0:
  9,485 and 6,645 iterations on the two seeds, the same errors (0.05 to
  2.36 mV, mean square 1.43 mV^2).

## A dead band around code 10 on some dies

- **Failed:** in `make train-threshold` the record of seed 11 (every corner)
  read nearly the same trip point from code 8 to code 11 (4.15 to 4.45 mV),
  where the step is 0.75 mV a code, and at ff_rwcs, ss and tt_rbcs it fell by
  0.03 to 0.06 mV from one code to the next there; the training refused the
  ff_rwcs record ("trips not increasing"). Seeds 12 and 13 read even steps.
  Over the 28 records the two-read prediction with the trained shape errs by
  up to 2.75 mV at code 12 (RMS 0.95 mV; runs/threshold-train.md, training
  set).
- **Why:** each replica's output is rectified, so A gives nothing until its
  difference current is above zero and B nothing until its own is; the
  replicas' and their mirrors' offsets move those two zeros apart, and on
  seed 11 they leave a band of about 3 mV in which neither pushes.
- **Done:** the training accepts a fall within the trip search's fine step
  (0.1 mV), within which two trips are equal as the search reads them, and
  refuses a larger one. The band itself is not fixed: a small standing
  current in both rectifiers, so that A and B overlap around code 10, would
  close it at the cost of supply current (threshold_current is already over
  its limit). The held-out threshold rows judge what it costs.

## The mean shape misses the 10 mV target on the nominal dies

- **Failed:** with the shape trained as the mean of the 28 records, the
  threshold bench at 27 C, 3.3 V (`signoff run signoff/threshold.toml` by
  hand, before CI) gave 0.90 mV at tt and 1.00 mV at ss for the 10 mV target
  against 0.8 mV; the two-read prediction errs by up to 0.98 mV on the
  nominal dies' own records (runs/threshold-train.md).
- **Why:** the records fall in three groups near code 10: seed 11 with the
  dead band of the entry above (g(10) about 0.12), seeds 12 and 13 whose
  replicas overlap there (about 0.174), and the nominal dies between
  (about 0.161). One shape fits one group; two reads cannot tell them apart.
- **Tried:** the median of the records, code by code. On the training
  records it cut the nominal dies' worst error from 0.98 to 0.50 mV but raised
  the RMS over all records from 0.95 to 1.02 mV (mismatch seeds 1.05 to
  1.18 mV), and at 27 C the ss die then chose code 9 for the 0 mV target and
  missed by 0.95 mV (`signoff sim signoff/threshold.toml threshold --corner
  ss`). The mean, the least-squares shape over the records, stays.
- **Open:** the cause is in the circuit: both rectifiers need a small
  standing current so that A and B overlap by design around code 10 and the
  step is continuous whatever the replicas' offsets. The rows stand in
  signoff/pending with their figures.

## make train lost the skewed dies

- **Failed:** the first `make train` on the deck with the leaf off lost every
  sf and fs die at once: "unknown subckt ... lk_thresh" (ngspice), since
  signoff/crossings.toml's benches did not list the leaf among their cells.
- **Fix:** crossings.toml lists lk_thresh with the other leaves; the sf and
  fs sweeps were run again by the make target's own commands (the sweep macro
  of the Makefile), and their records joined the others'.

## A held-out training die ran past its time-out

- **Failed:** in the same `make train`, ss seed 3 (a held-out seed) had not
  finished its sweep after the bench's 20 minutes; runs/train.md lists it.
- **Why:** the machine ran about three simulations a core at the time (the
  training's two configurations, the threshold records and runs by hand),
  and an ss die takes about 8 minutes of one core alone (1,168 s of wall time
  for seed 1 in the same batch).
- **Done:** nothing in the circuit; the coefficients come from seeds 11 to 40
  and are not touched by a held-out seed. The ff sweeps of the same training
  were run by the target's own signoff commands in a run folder of their own,
  so that they could start before the ss sweeps had finished.
