import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches import ramp  # noqa: E402
from scripts import converter_deck as cd  # noqa: E402


def model(codes, valid=None):
    valid = valid or [True] * len(codes)
    return [(code, flag, 0) for code, flag in zip(codes, valid)]


def test_model_error_known_answer():
    assert ramp.model_errors([100, 200, 300], [True] * 3, model([101, 198, 300])) == [1, 2, 0]


def test_model_error_worst_in_either_order():
    assert max(ramp.model_errors([10, 20], [True, True], model([13, 20]))) == 3
    assert max(ramp.model_errors([10, 20], [True, True], model([10, 17]))) == 3


def test_invalid_codes_are_misses():
    assert ramp.model_errors([100, 200], [False, True], model([100, 200])) == [1023, 0]
    assert ramp.model_errors([100, 200], [True, True], model([100, 200], [True, False])) == [0, 1023]


def test_missing_model_codes_fail():
    with pytest.raises(cd.BenchError):
        ramp.model_errors([100, 200], [True, True], model([100]))
