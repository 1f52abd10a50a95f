import numpy as np
import pytest

from model import figures
from model.trim import TrimResult


def test_linear_range_of_tanh():
    v = np.linspace(-1, 1, 2001)
    i = np.tanh(v / 0.5)
    # slope sech^2(v / 0.5) falls to 0.9 at v = 0.5 atanh(sqrt(0.1))
    expected = 0.5 * np.arctanh(np.sqrt(0.1))
    assert figures.linear_range(v, i) == pytest.approx(expected, abs=2e-3)


def test_linear_range_takes_the_narrower_side():
    v = np.linspace(-1, 1, 2001)
    lopsided = np.where(v > 0, np.tanh(v / 0.5) * 0.5, np.tanh(v / 0.25) * 0.25)
    assert figures.linear_range(v, lopsided) == pytest.approx(0.25 * np.arctanh(np.sqrt(0.1)), abs=2e-3)
    assert figures.linear_range(v, -lopsided[::-1] * 1.0 + 0) > 0


def test_linear_range_fails_on_bad_sweeps():
    v = np.linspace(-0.1, 0.1, 101)
    with pytest.raises(ValueError, match="ends before"):
        figures.linear_range(v, np.tanh(v))
    with pytest.raises(ValueError, match="straddle"):
        figures.linear_range(np.linspace(0.1, 1, 50), np.linspace(0.1, 1, 50))
    with pytest.raises(ValueError, match="rising"):
        figures.linear_range(v[::-1], v)


def test_headroom_takes_the_largest_state_in_both_orders():
    peaks = {"a1": 0.10, "b1": 0.12, "a2": 0.18, "b2": 0.09}
    assert figures.headroom_pct(peaks, 0.3) == (pytest.approx(60.0), "a2")
    reverse = dict(reversed(list(peaks.items())))
    assert figures.headroom_pct(reverse, 0.3) == (pytest.approx(60.0), "a2")


def test_worst_f0_error_in_both_orders():
    low = TrimResult(10, 3, 25.05e6, 80.0, 24e6)
    high = TrimResult(20, 3, 24.8e6, 80.0, 24e6)
    assert figures.worst_f0_error_pct({1: low, 2: high}) == (pytest.approx(0.8), 2)
    assert figures.worst_f0_error_pct({2: high, 1: low}) == (pytest.approx(0.8), 2)

