"""Trim search of a resonator's capacitor (f) and Q codes."""

from dataclasses import dataclass, field
from typing import Callable, Sequence

import numpy as np

F_TARGET = 25e6
Q_WINDOW = (50.0, 150.0)
F_CODES = 64
Q_CODES = 8
Q_START = 3


class TrimError(RuntimeError):
    pass


@dataclass
class Response:
    """Peak frequency and signed Q of one code; None where the measure failed."""
    f0: float | None
    q: float | None

    @property
    def valid(self) -> bool:
        return (self.f0 is not None and self.q is not None
                and np.isfinite(self.f0) and np.isfinite(self.q))


@dataclass
class TrimResult:
    f_code: int
    q_code: int
    f0: float
    q: float
    untrimmed_f0: float
    rounds: list = field(default_factory=list)
    q_sweep: list = field(default_factory=list)

    @property
    def f0_error_pct(self) -> float:
        return abs(self.f0 / F_TARGET - 1.0) * 100.0

    @property
    def untrimmed_pct(self) -> float:
        return (self.untrimmed_f0 / F_TARGET - 1.0) * 100.0


def peak_from_ac(freq: np.ndarray, response: np.ndarray) -> Response:
    """Peak frequency and signed Q from a complex .ac response.

    The peak is found on the magnitude with a parabola through the three
    highest points (in dB against log frequency). Q is (f0 / 2) |dphi/df|
    and takes the sign of -dphi/df at the peak, because a resonator with
    negative damping has the same magnitude and a rising phase.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.size < 5 or freq.size != response.size:
        return Response(None, None)
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        return Response(None, None)
    mag = 20 * np.log10(np.abs(response) + 1e-300)
    i = int(np.argmax(mag))
    if i == 0 or i == freq.size - 1:
        return Response(None, None)
    x = np.log(freq[i - 1:i + 2])
    y = mag[i - 1:i + 2]
    curve = np.polyfit(x - x[1], y, 2)
    if curve[0] >= 0:
        return Response(None, None)
    f0 = float(np.exp(x[1] - curve[1] / (2 * curve[0])))
    phase = np.unwrap(np.angle(response))
    slope = np.interp(f0, freq[1:-1], (phase[2:] - phase[:-2]) / (freq[2:] - freq[:-2]))
    if slope == 0 or not np.isfinite(slope):
        return Response(f0, None)
    return Response(f0, float(-0.5 * f0 * slope))


def _items(responses):
    return responses.items() if isinstance(responses, dict) else enumerate(responses)


def pick_f(responses, target: float = F_TARGET) -> int:
    """The f code whose peak lies nearest the target; failed measures are out.

    responses is a list indexed by code, or a dict of the codes measured.
    """
    best, best_error = None, np.inf
    for code, r in _items(responses):
        if r.f0 is None or not np.isfinite(r.f0):
            continue
        error = abs(r.f0 - target)
        if error < best_error:
            best, best_error = code, error
    if best is None:
        raise TrimError("no f code gave a measurable peak")
    return best


def pick_q(responses: Sequence[Response], window=Q_WINDOW) -> int:
    """The Q code nearest the window's centre on a log scale, positive damping only."""
    centre = np.sqrt(window[0] * window[1])
    best, best_error = None, np.inf
    for code, r in enumerate(responses):
        if not r.valid or r.q <= 0:
            continue
        error = abs(np.log(r.q / centre))
        if error < best_error:
            best, best_error = code, error
    if best is None:
        raise TrimError("no Q code has positive damping")
    return best


def trim(sweep_f: Callable[[int], Sequence[Response]],
         sweep_q: Callable[[int], Sequence[Response]],
         target: float = F_TARGET, q_start: int = Q_START,
         max_rounds: int = 6) -> TrimResult:
    """f at a middle Q code, then Q at that f, then f again, until neither moves."""
    f_responses = _checked(sweep_f(q_start), F_CODES)
    untrimmed = f_responses[F_CODES // 2].f0 if F_CODES // 2 in f_responses else None
    if untrimmed is None:
        raise TrimError("the mid f code gave no measurable peak")
    f_code = pick_f(f_responses, target)
    q_code = q_start
    rounds = [(f_code, q_code)]

    for _ in range(max_rounds):
        q_responses = sweep_q(f_code)
        if len(q_responses) != Q_CODES:
            raise TrimError(f"Q sweep returned {len(q_responses)} codes, expected {Q_CODES}")
        new_q = pick_q(q_responses)
        new_f = pick_f(_checked(sweep_f(new_q), F_CODES), target) if new_q != q_code else f_code
        rounds.append((new_f, new_q))
        if new_f == f_code and new_q == q_code:
            final = q_responses[new_q]
            return TrimResult(f_code, q_code, final.f0, final.q, untrimmed, rounds,
                              list(q_responses))
        f_code, q_code = new_f, new_q

    raise TrimError(f"trim did not settle in {max_rounds} rounds: {rounds}")


def _checked(responses, codes: int) -> dict:
    """An f sweep as a dict of code to response; it may hold a subset of the codes."""
    table = dict(_items(responses))
    if not table:
        raise TrimError("f sweep returned no codes")
    outside = [c for c in table if not 0 <= c < codes]
    if outside:
        raise TrimError(f"f sweep returned codes outside 0..{codes - 1}: {outside[:3]}")
    return table


def refine_code(coarse: dict, target: float = F_TARGET, codes: int = F_CODES) -> int:
    """Code predicted for the target from coarse measures, with 1/f^2 linear in the code.

    The capacitor code adds equal units, so 1/f0^2 is close to a straight line
    in the code; the line through the two measured codes around the target
    gives the prediction.
    """
    points = sorted((c, r.f0) for c, r in coarse.items() if r.f0 is not None and np.isfinite(r.f0))
    if len(points) < 2:
        raise TrimError("fewer than two f codes gave a measurable peak")
    code = np.array([p[0] for p in points], dtype=float)
    inverse = np.array([1.0 / p[1] ** 2 for p in points])
    goal = 1.0 / target ** 2
    order = np.argsort(inverse)
    guess = float(np.interp(goal, inverse[order], code[order]))
    if goal < inverse.min() or goal > inverse.max():
        slope, offset = np.polyfit(code, inverse, 1)
        guess = (goal - offset) / slope if slope else guess
    return int(np.clip(round(guess), 0, codes - 1))


def q_steps(responses: Sequence[Response]) -> tuple:
    """Code-0 Q and the smallest and largest step in 1/Q between neighbouring codes."""
    if not responses or not all(r.valid for r in responses):
        raise TrimError("the Q sweep has failed measures")
    inverse = np.array([1.0 / r.q for r in responses])
    steps = -np.diff(inverse)
    return responses[0].q, float(steps.min()), float(steps.max())
