"""The vcm bench: which input common mode is slower, on nominal dies.

    python -m lonknob.bench_vcm

Times both edges at vcm 0 and 0.3 V, 2.5 V, -40 and 125 C, at codes (0,0),
(4,2) and (7,3), in one ngspice process. It writes vcm.md, a table, in
SIGNOFF_DIR; `make vcm-check` gathers the tables of the three process corners
in runs/vcm-check.md. The sweep and heldout benches time only the slower common
mode.
"""

import sys
import time
from pathlib import Path

from lonknob import deck, sweep
from lonknob.codes import code_index

CODES = ((0, 0), (4, 2), (7, 3))
TEMPS = (("cold", -40), ("hot", 125))
VDD = 2.5


def main():
    start = time.monotonic()
    try:
        env = sweep.environment()
        vddd = env["vddd"]
        body = []
        for temp_name, temp in TEMPS:
            for vcm in (0, 0.3):
                body += deck.conditions(temp, VDD, vcm)
                for tail_code, s2_code in CODES:
                    body += deck.delay(tail_code, s2_code, vddd, f"{temp_name}_vcm{round(vcm * 1000)}")
        text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vddd, body)
        delays = sweep.parse(sweep.run_ngspice(text, env["SIGNOFF_DIR"], "vcm"))[2]
    except sweep.SimulationError as error:
        print(f"vcm failed: {error}", file=sys.stderr)
        return 1
    slower = 0
    table = [f"| corner {env['SIGNOFF_CORNER']} | edge | vcm 0 V (ns) | vcm 0.3 V (ns) | slower |", "|---|---|---|---|---|"]
    for temp_name, _ in TEMPS:
        for tail_code, s2_code in CODES:
            k = code_index(tail_code, s2_code)
            for edge in ("rise", "fall"):
                low = delays[f"k{k}_{temp_name}_vcm0"][edge]
                high = delays[f"k{k}_{temp_name}_vcm300"][edge]
                for vcm, value in (("0", low), ("300", high)):
                    if value is not None:
                        print(f"{edge}_{temp_name}_t{tail_code}s{s2_code}_vcm{vcm}_ns = {value:.4g}")
                if low is None or high is None or low > high:
                    slower += 1
                cells = ["unresolved" if value is None else f"{value:.2f}" for value in (low, high)]
                which = "0 V" if low is None or (high is not None and low > high) else "0.3 V"
                table.append(f"| {temp_name}, code ({tail_code},{s2_code}) | {edge} | {cells[0]} | {cells[1]} | {which} |")
    Path(env["SIGNOFF_DIR"], "vcm.md").write_text("\n".join(table) + "\n")
    print(f"vcm0_slower_count = {slower}")
    print(f"vcm_seconds = {time.monotonic() - start:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
