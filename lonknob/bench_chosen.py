"""The chosen bench: trim one die from its own signatures, then time and measure it.

    python -m lonknob.bench_chosen

Signatures are read at 27 C, 3.3 V whatever the corner, the code is chosen by
lonknob.select from the committed coefficients, and a second ngspice process
with the same seed and the same instances (the same mismatch draw) times both
edges at input common mode 0 and 0.3 V at the corner's supply and temperature,
and measures the supply current at 27 C, 3.3 V.

    delay_ns = worst of rise and fall at vcm 0 and 0.3 V
"""

import sys

import numpy as np

from lonknob import InputError, deck, select, sweep
from lonknob import coefficients as coefficient_file
from lonknob.codes import SIGNATURES, code_index


def worst(delays):
    """Largest delay of {name: ns or None}; None if any edge did not resolve."""
    if not delays or any(value is None for value in delays.values()):
        return None
    return max(delays.values())


def main():
    try:
        coefficients = coefficient_file.load()
        env = sweep.environment()
        vdd, temp = float(sweep.required("SIGNOFF_VDD")), float(sweep.required("SIGNOFF_TEMP"))
        vddd = env["vddd"]

        text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vddd, deck.signatures(vddd))
        signatures = sweep.parse(sweep.run_ngspice(text, env["SIGNOFF_DIR"], "signatures"))[0]
        row = select.assign(coefficients, np.array([signatures[name] for name in SIGNATURES]))
        if row["code"] is None:
            print(f"chosen: die rejected ({row['note']}), so nothing is timed", file=sys.stderr)
            return 1
        tail_code, s2_code = row["tail_code"], row["s2_code"]

        body = []
        for vcm in (0, 0.3):
            body += deck.conditions(temp, vdd, vcm) + deck.delay(tail_code, s2_code, vddd, f"vcm{round(vcm * 1000)}")
        body += deck.conditions(deck.SIGNATURE_TEMP, deck.SIGNATURE_VDD, 0) + deck.current(tail_code, s2_code, vddd)
        text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vddd, body)
        _, currents, delays = sweep.parse(sweep.run_ngspice(text, env["SIGNOFF_DIR"], "chosen"))
    except (sweep.SimulationError, InputError) as error:
        print(f"chosen failed: {error}", file=sys.stderr)
        return 1

    k = code_index(tail_code, s2_code)
    print(f"tail_code = {tail_code}")
    print(f"s2_code = {s2_code}")
    print(f"predicted_delay_ns = {row['delay_ns']:.4g}")
    print(f"idd_ua = {currents[f'k{k}']:.4g}")
    edges = {}
    for vcm in ("vcm0", "vcm300"):
        for edge in ("rise", "fall"):
            edges[f"{edge}_{vcm}"] = delays[f"k{k}_{vcm}"][edge]
            if edges[f"{edge}_{vcm}"] is not None:
                print(f"delay_{edge}_{vcm}_ns = {edges[f'{edge}_{vcm}']:.4g}")
    if worst(edges) is None:
        unresolved = [name for name, value in edges.items() if value is None]
        print(f"chosen: {', '.join(unresolved)} did not resolve in its window", file=sys.stderr)
    else:
        print(f"delay_ns = {worst(edges):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
