"""The chosen bench: trim one die from its own signatures, then time and measure it.

    python -m lonknob.bench_chosen              the chosen bench
    python -m lonknob.bench_chosen --supply     the supply bench: the supply order at the chosen code
    python -m lonknob.bench_chosen --signatures the signatures bench: the four signatures and the trip reads

Signatures are read at 27 C, 3.3 V whatever the corner, the code is chosen by
lonknob.select from the committed coefficients, and a second ngspice process
with the same seed and the same instances (the same mismatch draw) times both
edges at input common mode 0 and 0.3 V at the chosen code:

    chosen:  at the corner's supply and temperature, and the supply current at 27 C, 3.3 V
             delay_ns     = worst of rise and fall at vcm 0 and 0.3 V
    supply:  at 2.5 V and at 3.6 V, at the run's temperature
             supply_ratio = delay_ns at 3.6 V / delay_ns at 2.5 V

The trim times every code at 2.5 V only, so a supply ratio above 1 means the
trim's figures miss the slower supply. The signatures bench reads what the tester
reads before it stores a code: the four signatures, then, at the bias code that
lonknob.select chooses from them (as the chosen bench does) with thr_en high, the
trip points at threshold codes 0 and 63, 27 C, 3.3 V, vcm 0
(lonknob.bench_threshold.read_trips). It writes signatures.json in SIGNOFF_DIR,
with the view of lk_core that it read them on and the trip reads (trip_tail,
trip_s2: the bias code they were read at; vtrip_0, vtrip_63 in volts), for the
example die file (lonknob.demo_dies). A die that select rejects has no bias code
and so no trip reads: its record holds the signatures alone.
"""

import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

from lonknob import InputError, bench_threshold, deck, select, sweep
from lonknob import coefficients as coefficient_file
from lonknob.codes import SIGNATURES, code_index

SUPPLIES = (("2v5", 2.5), ("3v6", 3.6))
VCMS = (("vcm0", 0), ("vcm300", 0.3))


def worst(delays):
    """Largest delay of {name: ns or None}; None if any edge did not resolve."""
    if not delays or any(value is None for value in delays.values()):
        return None
    return max(delays.values())


def supply_ratio(low, high):
    """Worst delay at the highest supply over that at the lowest; None if either has an unresolved edge."""
    low, high = worst(low), worst(high)
    return None if low is None or high is None else high / low


def label(name, vcm):
    return f"{name}_{vcm}" if name else vcm


def edges(delays, k, name):
    """{edge_vcm: ns or None} of one code and condition from parsed delay records."""
    return {f"{edge}_{vcm}": delays[f"k{k}_{label(name, vcm)}"][edge] for vcm, _ in VCMS for edge in ("rise", "fall")}


def read_signatures(env):
    """The die's four signatures in volts, {name: V}, at 27 C, 3.3 V, code (4,2)."""
    text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vddd"], deck.signatures(env["vddd"]))
    signatures = sweep.parse(sweep.run_ngspice(text, env["SIGNOFF_DIR"], "signatures"))[0]
    missing = [name for name in SIGNATURES if name not in signatures]
    if missing:
        raise sweep.SimulationError(f"signature {missing[0]} missing")
    return {name: signatures[name] for name in SIGNATURES}


# signoff's comment above a cell that it extracted from the layout
EXTRACTED = re.compile(r"^\*\s*lk_core, extracted\b", re.M)


def core_view(netlist):
    """extracted if the cells' netlist holds lk_core as extracted from its layout, else schematic."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError as error:
        raise InputError(f"{netlist}: cannot read the cells' netlist ({error})") from None
    return "extracted" if EXTRACTED.search(text) else "schematic"


def choose(env):
    """The die's code from its own signatures, or None (the reason on stderr) if it is rejected."""
    coefficients = coefficient_file.load()
    signatures = read_signatures(env)
    row = select.assign(coefficients, np.array([signatures[name] for name in SIGNATURES]))
    if row["code"] is None:
        print(f"chosen: die rejected ({row['note']}), so nothing is timed", file=sys.stderr)
    else:
        print(f"tail_code = {row['tail_code']}")
        print(f"s2_code = {row['s2_code']}")
        print(f"predicted_delay_ns = {row['delay_ns']:.4g}")
    return row


def timing(env, tail_code, s2_code, conditions, current=False):
    """Parsed currents and delays of the chosen code at (name, temp, vdd) conditions, both common modes."""
    body = []
    for name, temp, vdd in conditions:
        for vcm_name, vcm in VCMS:
            body += deck.conditions(temp, vdd, vcm) + deck.delay(tail_code, s2_code, env["vddd"], label(name, vcm_name))
    if current:
        body += deck.conditions(deck.SIGNATURE_TEMP, deck.SIGNATURE_VDD, 0) + deck.current(tail_code, s2_code, env["vddd"])
    text = deck.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["vddd"], body)
    return sweep.parse(sweep.run_ngspice(text, env["SIGNOFF_DIR"], "chosen"))[1:]


def report(name, delays):
    """Print each resolved edge and the worst; the worst is left out when an edge did not resolve."""
    for edge, value in delays.items():
        if value is not None:
            print(f"delay_{edge}{name}_ns = {value:.4g}")
    if worst(delays) is None:
        unresolved = [edge for edge, value in delays.items() if value is None]
        print(f"chosen: {', '.join(unresolved)}{name} did not resolve in its window", file=sys.stderr)
    else:
        print(f"delay{name}_ns = {worst(delays):.4g}")


def signatures_bench(start):
    """Print the four signatures and the trip reads at the chosen bias code, and write
    signatures.json in SIGNOFF_DIR."""
    try:
        env = sweep.environment()
        signatures = read_signatures(env)
        view = core_view(env["SIGNOFF_NETLIST"])
        row = select.assign(coefficient_file.load(), np.array([signatures[name] for name in SIGNATURES]))
        trips = None
        if row["code"] is not None:
            vtrip_0, vtrip_63, _ = bench_threshold.read_trips(env, row["tail_code"], row["s2_code"])
            trips = {"trip_tail": row["tail_code"], "trip_s2": row["s2_code"],
                     "vtrip_0": round(vtrip_0, 7), "vtrip_63": round(vtrip_63, 7)}
    except (sweep.SimulationError, InputError) as error:
        print(f"signatures failed: {error}", file=sys.stderr)
        return 1
    record = {"corner": env["SIGNOFF_CORNER"], "seed": env["seed"], "view": view,
              "signatures": {name: round(value, 6) for name, value in signatures.items()}, **(trips or {})}
    Path(env["SIGNOFF_DIR"], "signatures.json").write_text(json.dumps(record, indent=1) + "\n")
    for name, value in signatures.items():
        print(f"{name} = {value:.6g}")
    if trips is None:
        print(f"signatures: die rejected ({row['note']}), so no bias code and no trip reads", file=sys.stderr)
    else:
        print(f"tail_code = {trips['trip_tail']}")
        print(f"s2_code = {trips['trip_s2']}")
        print(f"vtrip_0_mv = {1e3 * trips['vtrip_0']:.5g}")
        print(f"vtrip_63_mv = {1e3 * trips['vtrip_63']:.5g}")
    print(f"signatures_seconds = {time.monotonic() - start:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m lonknob.bench_chosen", description=__doc__.splitlines()[0])
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--supply", action="store_true", help="time the chosen code at 2.5 and 3.6 V")
    mode.add_argument("--signatures", action="store_true", help="read the four signatures only")
    args = parser.parse_args(argv)
    start = time.monotonic()
    if args.signatures:
        return signatures_bench(start)
    try:
        env = sweep.environment()
        temp = float(sweep.required("SIGNOFF_TEMP"))
        row = choose(env)
        if row["code"] is None:
            return 1
        k = row["code"]
        if args.supply:
            _, delays = timing(env, row["tail_code"], row["s2_code"], [(name, temp, vdd) for name, vdd in SUPPLIES])
        else:
            vdd = float(sweep.required("SIGNOFF_VDD"))
            currents, delays = timing(env, row["tail_code"], row["s2_code"], [("", temp, vdd)], current=True)
    except (sweep.SimulationError, InputError) as error:
        print(f"chosen failed: {error}", file=sys.stderr)
        return 1

    if args.supply:
        by_supply = {name: edges(delays, k, name) for name, _ in SUPPLIES}
        for name, _ in SUPPLIES:
            report(f"_{name}", by_supply[name])
        ratio = supply_ratio(*by_supply.values())
        if ratio is not None:
            print(f"supply_ratio = {ratio:.4g}")
        print(f"supply_seconds = {time.monotonic() - start:.4g}")
    else:
        print(f"idd_ua = {currents[f'k{k}']:.4g}")
        report("", edges(delays, k, ""))
        print(f"chosen_seconds = {time.monotonic() - start:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
