import numpy as np
import pytest

from model import trim
from model.trim import Response, TrimError


def resonance(f0: float, q: float, points: int = 401, span: float = 0.04):
    f = np.linspace(f0 * (1 - span), f0 * (1 + span), points)
    s = 2j * np.pi * f
    w0 = 2 * np.pi * f0
    return f, s / (s ** 2 + s * w0 / q + w0 ** 2)


@pytest.mark.parametrize("q", [12.0, 54.0, 188.0, -130.0, -40.0])
def test_peak_gives_q_with_its_sign(q):
    f, h = resonance(25.2e6, q)
    r = trim.peak_from_ac(f, h)
    assert r.f0 == pytest.approx(25.2e6, rel=2e-4)
    assert r.q == pytest.approx(q, rel=0.02)


def test_negative_and_positive_damping_have_equal_magnitude():
    f, plus = resonance(25e6, 130.0)
    _, minus = resonance(25e6, -130.0)
    assert np.allclose(np.abs(plus), np.abs(minus))


def test_q_pick_rejects_negative_damping():
    # code 0 at Q = 12 with steps of 0.013 in 1/Q: codes 5, 6, 7 give 54, 188, -130
    qs = [1 / (1 / 12 - 0.013 * code) for code in range(8)]
    assert qs[7] < 0
    responses = [Response(25e6, q) for q in qs]
    assert trim.pick_q(responses) == 5
    # the magnitude alone would pick the oscillating code
    magnitude_pick = int(np.argmin([abs(np.log(abs(q) / np.sqrt(50 * 150))) for q in qs]))
    assert magnitude_pick == 7


def test_q_pick_order_does_not_matter():
    a = [Response(25e6, 40.0), Response(25e6, 120.0)]
    assert trim.pick_q(a) == 1
    assert trim.pick_q(a[::-1]) == 0


def test_f_pick_order_does_not_matter():
    a = [Response(24.0e6, 80.0), Response(25.1e6, 80.0), Response(26.5e6, 80.0)]
    assert trim.pick_f(a) == 1
    assert trim.pick_f(a[::-1]) == 1


def test_failed_measures_are_rejected():
    responses = [Response(None, None), Response(25.0e6, None), Response(28e6, 60.0)]
    assert trim.pick_q(responses) == 2
    assert trim.pick_f([Response(None, None), Response(26e6, 50.0)]) == 1


def test_no_code_fails():
    with pytest.raises(TrimError, match="positive damping"):
        trim.pick_q([Response(25e6, -80.0)] * 8)
    with pytest.raises(TrimError, match="measurable peak"):
        trim.pick_f([Response(None, None)] * 64)


class Resonator:
    """A resonator whose f0 falls with the f code and whose 1/Q falls with the Q code."""

    def __init__(self, f_top=31e6, step=0.006, q0=15.0, q_step=0.012, excess=0.0):
        self.f_top, self.step, self.q0, self.q_step, self.excess = f_top, step, q0, q_step, excess
        self.calls = 0

    def f0(self, f_code, q_code):
        return self.f_top / (1 + self.step * f_code) * (1 - 0.002 * q_code)

    def q(self, f_code, q_code):
        # excess phase lowers 1/Q more at higher frequency
        f = self.f0(f_code, q_code)
        inverse = 1 / self.q0 - self.q_step * q_code - self.excess * (f / 25e6 - 1)
        return 1 / inverse

    def sweep_f(self, q_code):
        self.calls += 1
        return [Response(self.f0(c, q_code), self.q(c, q_code)) for c in range(64)]

    def sweep_q(self, f_code):
        self.calls += 1
        return [Response(self.f0(f_code, c), self.q(f_code, c)) for c in range(8)]


def test_search_settles_within_one_percent():
    r = Resonator(excess=0.05)
    result = trim.trim(r.sweep_f, r.sweep_q)
    assert result.f0_error_pct < 1.0
    assert 50 <= result.q <= 150
    assert result.untrimmed_f0 == pytest.approx(r.f0(32, trim.Q_START))


def test_search_with_no_positive_code_fails():
    r = Resonator(q0=-20.0)
    with pytest.raises(TrimError):
        trim.trim(r.sweep_f, r.sweep_q)


def test_search_with_failed_sweep_fails():
    with pytest.raises(TrimError):
        trim.trim(lambda q: [Response(None, None)] * 64, lambda f: [Response(None, None)] * 8)
    with pytest.raises(TrimError, match="outside 0..63"):
        trim.trim(lambda q: {70: Response(25e6, 80.0)}, lambda f: [Response(25e6, 80.0)] * 8)
    with pytest.raises(TrimError, match="expected 8"):
        trim.trim(lambda q: {32: Response(25e6, 80.0)}, lambda f: [Response(25e6, 80.0)] * 5)


def test_refined_code_from_coarse_measures():
    r = Resonator()
    coarse = {c: Response(r.f0(c, 3), 30.0) for c in (0, 8, 16, 24, 32, 40, 48, 56, 63)}
    exact = min(range(64), key=lambda c: abs(r.f0(c, 3) - 25e6))
    assert abs(trim.refine_code(coarse) - exact) <= 1
    # the order of the measures does not matter
    assert trim.refine_code(dict(reversed(list(coarse.items())))) == trim.refine_code(coarse)


def test_refined_code_needs_two_measures():
    with pytest.raises(TrimError, match="fewer than two"):
        trim.refine_code({3: Response(24e6, 40.0), 9: Response(None, None)})
