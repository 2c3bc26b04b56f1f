# Helpers shared by the plot generators

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import plot_common  # noqa: E402


class CaseError(Exception):
    pass


def test_limit_from_locked_and_own_rows():
    print("reading a locked row and one of the project's own")
    assert plot_common.limit("model_agreement", "max", CaseError) == 0.4
    assert plot_common.limit("offstate_stress", "min", CaseError) == 6


def test_limit_missing_row():
    with pytest.raises(CaseError, match="no spec row nokit_row"):
        plot_common.limit("nokit_row", "max", CaseError)


def test_parse_pairs():
    assert plot_common.parse_pairs(["typ=a/b", "fast_hot=c"], CaseError) == [("typ", "a/b"), ("fast_hot", "c")]
    for bad in ("typ", "=folder", "typ="):
        with pytest.raises(CaseError, match="expected CORNER=FOLDER"):
            plot_common.parse_pairs([bad], CaseError)
