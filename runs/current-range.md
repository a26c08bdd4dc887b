# Stage-two DAC steps and the current saving, nominal dies

A study of the circuit's current range against the specification's stretch row
current_saving (mean current at the chosen codes at most 0.70 of the fixed
code's). The product circuit is unchanged: the variant below was simulated
from an uncommitted copy of ip/lk_s2_dac.sp and is not part of lonknob.

## Variant

On the nominal dies every least-current code sits at tail code 1 or 2, where a
stage-two step of 3 uA is about an eighth of the die's current. We tried finer
stage-two steps so that each die can stop closer to the current it needs,
while the tail DAC keeps its range for the top codes.

| | base leg | leg s0 | leg s1 | I2 (uA) |
|---|---|---|---|---|
| lk_s2_dac as committed | 3 units | 3 units | 6 units | 3, 6, 9, 12 |
| variant | 3 units | 2 units | 4 units | 3, 5, 7, 9 |

The leg switches kept 2 um of width per unit (s0 4u, s1 8u). The drawn core and
its layout script were not changed, so this is schematic only.

## Runs

Both circuits at commit 4c6a148, schematic, nominal die (no mismatch) at tt, ss
and ff, each with

    signoff sim signoff/lonknob.toml sweep --schematic --samples 0 --corner CORNER --out FOLDER

the variant from a tree with the changed leaf, the committed circuit from a
clean export of the same commit. Every run resolved all 128 delays
(sweep_unresolved = 0), in 161 to 188 s a die.

The fixed code (the least-current code whose worst of the four delays meets
25 ns on all three dies) and each die's best ratio (least current of any code
meeting 25 ns and 60 uA on that die, over the fixed code's current on that die)
come from lonknob's own functions, `lonknob.train.fixed_code` and
`lonknob.report._best_reachable`, with the three records as input:

    PYTHONPATH=. python3 - tt/sample.json ss/sample.json ff/sample.json <<'EOF'
    import sys
    import numpy as np
    from lonknob import samples, train, report
    from lonknob.codes import DELAY_FIGURES, split
    dies = [samples.load(path) for path in sys.argv[1:]]
    fixed = train.fixed_code(dies)["code"]
    for die in dies:
        worst = np.max([die.figures[f] for f in DELAY_FIGURES], axis=0)
        meets = np.isfinite(worst) & (worst <= 25.0) & (die.figures["idd"] <= 60.0)
        best = int(np.flatnonzero(meets)[np.argmin(die.figures["idd"][meets])])
        print(die.corner, split(fixed), die.figures["idd"][fixed], worst[fixed], split(best),
              die.figures["idd"][best], worst[best], report._best_reachable(die, fixed))
    EOF

## Results

Currents in uA, delays are the worst of the four (rise and fall, -40 and
125 C, 2.5 V, vcm 0.3 V) in ns.

| circuit | die | fixed code | its current | its delay | best code | current | delay | best ratio |
|---|---|---|---|---|---|---|---|---|
| committed | tt | (1,2) | 24.14 | 21.78 | (1,1) | 21.13 | 23.22 | 0.875 |
| committed | ss | (1,2) | 24.14 | 23.44 | (1,2) | 24.14 | 23.44 | 1.000 |
| committed | ff | (1,2) | 24.14 | 20.29 | (1,0) | 18.10 | 24.87 | 0.750 |
| committed | mean | | | | | | | 0.875 |
| variant | tt | (2,0) | 22.11 | 22.81 | (1,1) | 20.13 | 23.66 | 0.911 |
| variant | ss | (2,0) | 22.11 | 24.93 | (2,0) | 22.11 | 24.93 | 1.000 |
| variant | ff | (2,0) | 22.11 | 20.96 | (1,0) | 18.10 | 24.39 | 0.819 |
| variant | mean | | | | | | | 0.910 |

The variant lowers the current that the ss and tt dies need by 2.0 and 1.0 uA,
and the fixed code's by 2.0 uA, so every ratio but ss's rises. The ff die's
best code (1,0) uses no stage-two leg and draws 18.10 uA on both circuits. The
variant's fixed code (2,0) meets the ss die by 0.07 ns; its code (1,2) draws
22.14 uA at 24.10 ns there, so a mismatch run would move the fixed current by
about 0.1 %. Mismatch samples were not run. The variant's top code (7,3) takes
13.30 ns on the ss die against 12.70 ns, with 48.26 uA against 51.26 uA.

## Why neither circuit reaches 0.70

- The fixed code is the ss die's own least-current code, because ss is the
  slowest die at every code. The ss ratio is therefore 1.000 on any DAC range,
  and a mean of 0.70 over the three dies needs the tt and ff ratios to sum to
  1.10 or less.
- Every code draws 7.06 uA that no code removes: idd at code (0,0) is 14.06 uA
  against 7 uA of DAC current, made of the 5 uA bias drawn through the
  reference, the 2 uA threshold source in lk_outbuf and about 0.06 uA more. That
  is 29 % of the committed fixed code and 32 % of the variant's.
- Delay at a code moves little between the dies. At code (1,2) the worst delay
  is 23.44 ns (ss), 21.78 ns (tt) and 20.29 ns (ff), so the ff die is 13 % and
  the tt die 7 % faster than ss. With I1 = 4 uA (tail code 0) no die meets
  25 ns (28.3 ns at best, ff), so the ff die needs at least 11 uA of DAC
  current against 14 to 17 uA on ss.
- Interpolating the committed circuit's records in log current (an estimate,
  not a simulation) with the DAC currents free in steps of 0.25 uA over
  I1 4 to 32 uA and I2 3 to 12 uA gives a mean best ratio of 0.929, and 0.893
  with the 7.06 uA removed. The same interpolation gives 0.909 for this
  variant, against 0.910 simulated.

By this measure no choice of DAC steps or base legs on this circuit reaches
0.70: the finer the steps, the closer the fixed code comes to the ss die's
need, and the ratio of the other dies rises. Against the committed circuit's
fixed code (24.14 uA) the variant's dies draw 0.834 (tt), 0.916 (ss) and 0.750
(ff), mean 0.833; that is a saving in current, not the specification's ratio.
