"""Signature table of the tester: die,vcs_0,vcs_300,vdio_0,vdio_300 in volts.

One row per die; columns in any order, each exactly once; a line whose first
character is '#' is a comment. Every value is a finite number in VMIN..VMAX
volts; a value outside (millivolts given as volts, say) is an error, as is a
missing file, an empty file, a missing, extra or duplicated column, a ragged
row, a non-number and a duplicated die name. Each error is one line that names
the file, the line and the column.

The threshold trim's trip columns (trip_tail, trip_s2, vtrip_0, vtrip_63) are
read by lonknob.select, which checks them against the bias code it chooses.
"""

import csv
import math

import numpy as np

from lonknob import InputError
from lonknob.codes import SIGNATURES

VMIN = -0.1
VMAX = 4.0
COLUMNS = ("die",) + SIGNATURES


def value(text, name, where):
    """One read in volts from its text."""
    try:
        volts = float(text)
    except (TypeError, ValueError):
        raise InputError(f"{where}, column {name}: {text!r} is not a number") from None
    if not math.isfinite(volts):
        raise InputError(f"{where}, column {name}: {text!r} is not finite")
    if not VMIN <= volts <= VMAX:
        raise InputError(f"{where}, column {name}: {volts:g} V outside "
                         f"{VMIN:g}..{VMAX:g} V (millivolts given as volts?)")
    return volts


def read(path, extra=()):
    """Return (die names, signatures in volts as an (n, 4) array in SIGNATURES order).

    extra names columns a caller also accepts (lonknob.select's trip reads): they
    may be absent, and with extra given a third item is returned, one
    {column: text} a die of those columns it holds, with 'where' (file and line),
    for the caller to check."""
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            text = handle.read()
    except FileNotFoundError:
        raise InputError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"{path}: cannot read ({error})") from None

    rows = [(number, row) for number, row in enumerate(csv.reader(text.splitlines()), start=1)
            if row and not row[0].lstrip().startswith("#") and any(cell.strip() for cell in row)]
    if not rows:
        raise InputError(f"{path}: empty file, expected the header {','.join(COLUMNS)}")

    header_line, header = rows[0]
    header = [cell.strip() for cell in header]
    for position, name in enumerate(header, start=1):
        if name not in COLUMNS + tuple(extra):
            optional = f" and optionally {','.join(extra)}" if extra else ""
            raise InputError(f"{path}, line {header_line}, column {position}: "
                             f"unexpected column {name!r}; expected {','.join(COLUMNS)}{optional}")
        if header.index(name) != position - 1:
            raise InputError(f"{path}, line {header_line}, column {position}: duplicated column {name!r}")
    for name in COLUMNS:
        if name not in header:
            raise InputError(f"{path}, line {header_line}: missing column {name!r}; "
                             f"expected {','.join(COLUMNS)}")
    if len(rows) == 1:
        raise InputError(f"{path}: no die rows after the header")

    names, values, extras, seen = [], [], [], {}
    for number, row in rows[1:]:
        if len(row) != len(header):
            raise InputError(f"{path}, line {number}: {len(row)} fields, the header has {len(header)}")
        cells = dict(zip(header, (cell.strip() for cell in row)))
        die = cells["die"]
        if not die:
            raise InputError(f"{path}, line {number}, column die: empty die name")
        if die in seen:
            raise InputError(f"{path}, line {number}, column die: die {die!r} already on line {seen[die]}")
        seen[die] = number
        where = f"{path}, line {number}"
        names.append(die)
        values.append([value(cells[name], name, where) for name in SIGNATURES])
        extras.append({name: cells[name] for name in extra if name in cells} | {"where": where})
    if extra:
        return names, np.array(values, dtype=float), extras
    return names, np.array(values, dtype=float)
