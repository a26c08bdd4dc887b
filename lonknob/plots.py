"""Datasheet plots from the nominal dies of `make train` (schematic view).

    python -m lonknob.plots build/train docs

Writes delay-vs-code.png: the worst of both edges against tail code, one line
per stage-two code, at -40 and 125 C, 2.5 V, for the nominal tt, ss and ff dies.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from lonknob import samples  # noqa: E402
from lonknob.codes import S2_CODES, TAIL_CODES, code_index  # noqa: E402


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


def main(argv):
    if len(argv) != 2:
        print("usage: python -m lonknob.plots TRAIN_FOLDER OUT_FOLDER", file=sys.stderr)
        return 2
    delay_versus_code(*argv)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
