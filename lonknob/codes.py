"""Trim codes, the knob vector and the two limits that every code is judged by.

    k = 4 t + s,   t = 0..7 (tail code),   s = 0..3 (stage-two code)
    I1nom = 4 + 4 t  uA,   I2nom = 3 + 3 s  uA

    linear form:     K = (ln I1nom, ln I2nom, ln I1nom ln I2nom)
    quadratic form:  K = (ln I1nom, ln I2nom, ln I1nom ln I2nom, (ln I1nom)^2, (ln I2nom)^2)
    a code meets the specification if  delay <= DELAY_LIMIT_NS  and  idd <= CURRENT_LIMIT_UA
    selection rules: margin (the specification's), least_current, median (lonknob.select)

The main effects and their pairwise interaction follow the knob-effect model of
"Postproduction Performance Calibration" (midpoint alternate test), section
"Knob and process variation modeling"; the squared terms are this project's option.
"""

import numpy as np

TAIL_CODES = 8
S2_CODES = 4
N_CODES = TAIL_CODES * S2_CODES
FORMS = ("linear", "quadratic")
DELAY_LIMIT_NS = 25.0
CURRENT_LIMIT_UA = 60.0
RULES = ("margin", "least_current", "median")
GUARDED_RULES = ("least_current",)  # eligible only with the coefficients' guard band on delay

SIGNATURES = ("vcs_0", "vcs_300", "vdio_0", "vdio_300")
DELAY_FIGURES = ("rise_cold", "fall_cold", "rise_hot", "fall_hot")
FIGURES = DELAY_FIGURES + ("idd",)


def code_index(tail_code, s2_code):
    return S2_CODES * tail_code + s2_code


def split(k):
    """Code index to (tail_code, s2_code)."""
    return divmod(int(k), S2_CODES)


def i1_nom(tail_code):
    return 4.0 + 4.0 * np.asarray(tail_code, dtype=float)


def i2_nom(s2_code):
    return 3.0 + 3.0 * np.asarray(s2_code, dtype=float)


def knob_matrix(form):
    """K for every code, one row per code index k; shape (32, 3) or (32, 5)."""
    if form not in FORMS:
        raise ValueError(f"unknown form {form!r}; expected one of {', '.join(FORMS)}")
    tail, s2 = np.divmod(np.arange(N_CODES), S2_CODES)
    x1 = np.log(i1_nom(tail))
    x2 = np.log(i2_nom(s2))
    columns = [x1, x2, x1 * x2]
    if form == "quadratic":
        columns += [x1 * x1, x2 * x2]
    return np.column_stack(columns)
