import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trim"
sys.path[:0] = [str(ROOT), str(CASES)]

import synthetic  # noqa: E402
from lonknob import samples, train  # noqa: E402


def sample_list(records):
    return [samples.from_dict(r, f"{r['corner']} seed {r['seed']}") for r in records]


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def sweep():
    """Synthetic sweep: seeds 0-40 at ss, tt, ff, as raw records."""
    return synthetic.sweep()


@pytest.fixture(scope="session")
def trained(sweep):
    """(coefficients, report text) trained on the synthetic sweep."""
    return train.train(sample_list(sweep))


@pytest.fixture(scope="session")
def case_coefficients():
    return json.loads((CASES / "coefficients.json").read_text())
