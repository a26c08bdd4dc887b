"""Datasheet plots from the nominal dies of `make train` (schematic view).

    python -m lonknob.plots build/train docs

Writes, all on the schematic view:
- delay-vs-code.png: the worst of both edges against tail code, one line per
  stage-two code, at -40 and 125 C, 2.5 V, for the nominal tt, ss and ff dies;
- current-vs-code.png: supply current at 27 C, 3.3 V against tail code, one line
  per stage-two code, for the same dies;
- heldout-prediction.png: predicted against simulated delay, all 32 codes and
  four figures, of the held-out dies (seeds 1-10 at tt, ss and ff), predicted
  from their signatures by the committed coefficients (no layout ratio).
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

import numpy as np  # noqa: E402

from lonknob import coefficients as coefficient_file  # noqa: E402
from lonknob import samples  # noqa: E402
from lonknob.codes import DELAY_FIGURES, S2_CODES, TAIL_CODES, code_index  # noqa: E402

LINE_CORNERS = ("ss", "tt", "ff")
HELD_OUT = range(1, 11)


def delay_versus_code(train, out):
    figure, axes = plt.subplots(1, 3, figsize=(10, 3.4), sharey=True)
    for axis, corner in zip(axes, ("ss", "tt", "ff")):
        sample = samples.load(Path(train, corner, "seed_0.json"))
        for temp_name, style in (("cold", "--"), ("hot", "-")):
            for s2_code in range(S2_CODES):
                worst = [max(sample.figures[f"{edge}_{temp_name}"][code_index(t, s2_code)] for edge in ("rise", "fall"))
                         for t in range(TAIL_CODES)]
                axis.plot(range(TAIL_CODES), worst, style, color=f"C{s2_code}",
                          label=f"s2 code {s2_code}" if temp_name == "hot" else None)
        axis.axhline(25, color="k", linewidth=0.8)
        axis.set_title(f"{corner}, nominal die")
        axis.set_xlabel("tail code")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("worst delay (ns), 10 mV, vcm 0.3 V")
    axes[0].legend(fontsize=7)
    figure.suptitle("lonknob delay at 2.5 V: solid 125 C, dashed -40 C (schematic, sweep bench)", fontsize=9)
    figure.tight_layout()
    figure.savefig(Path(out, "delay-vs-code.png"), dpi=80)


def current_versus_code(train, out):
    figure, axis = plt.subplots(figsize=(5, 3.4))
    for corner, style in zip(LINE_CORNERS, (":", "-", "--")):
        sample = samples.load(Path(train, corner, "seed_0.json"))
        for s2_code in range(S2_CODES):
            current = [sample.figures["idd"][code_index(t, s2_code)] for t in range(TAIL_CODES)]
            axis.plot(range(TAIL_CODES), current, style, color=f"C{s2_code}",
                      label=f"s2 code {s2_code}" if corner == "tt" else None)
    axis.axhline(60, color="k", linewidth=0.8)
    axis.set_xlabel("tail code")
    axis.set_ylabel("supply current (uA), 27 C, 3.3 V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    axis.set_title("nominal ss, tt and ff dies, on top of each other (schematic, sweep bench)", fontsize=8)
    figure.tight_layout()
    figure.savefig(Path(out, "current-vs-code.png"), dpi=80)


def heldout_prediction(train, out):
    coefficients = coefficient_file.load()
    figure, axis = plt.subplots(figsize=(4.6, 4.2))
    top = 0.0
    for corner in LINE_CORNERS:
        measured, predicted = [], []
        for seed in HELD_OUT:
            sample = samples.load(Path(train, corner, f"seed_{seed}.json"))
            prediction = coefficient_file.predict(coefficients, sample.signatures)
            for name in DELAY_FIGURES:
                measured.append(sample.figures[name])
                predicted.append(prediction[name][0])
        measured, predicted = np.concatenate(measured), np.concatenate(predicted)
        axis.loglog(measured, predicted, ".", markersize=2, label=f"{corner}, 10 dies")
        top = max(top, np.nanmax(measured), np.nanmax(predicted))
    axis.plot([5, top * 1.1], [5, top * 1.1], "k", linewidth=0.8)
    ticks = [5, 10, 20, 40]
    axis.set_xticks(ticks, [str(t) for t in ticks])
    axis.set_yticks(ticks, [str(t) for t in ticks])
    axis.minorticks_off()
    axis.set_xlabel("simulated delay (ns), schematic")
    axis.set_ylabel("predicted delay (ns), midpoint signatures")
    axis.set_title("held-out dies, 32 codes, both edges, -40 and 125 C, 2.5 V", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(Path(out, "heldout-prediction.png"), dpi=80)


def main(argv):
    if len(argv) != 2:
        print("usage: python -m lonknob.plots TRAIN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    delay_versus_code(*argv)
    current_versus_code(*argv)
    heldout_prediction(*argv)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
