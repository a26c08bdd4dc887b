"""lonknob: trim regression and code selection of the zero-current-detect comparator."""


class InputError(ValueError):
    """A missing, garbled or out-of-range input file; the message is one line."""
