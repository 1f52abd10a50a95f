"""Worst-case picks over resonators, states and samples."""

import numpy as np


def linear_range(vin: np.ndarray, iout: np.ndarray, drop: float = 0.10) -> float:
    """Differential input span over which the slope stays within `drop` of its value at zero.

    vin must rise and straddle zero. The smaller of the two sides is
    returned, as a peak (zero to edge) value.
    """
    vin = np.asarray(vin, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if vin.size < 5 or vin.size != iout.size or np.any(np.diff(vin) <= 0):
        raise ValueError("the transfer curve must have rising inputs and matching outputs")
    if not vin[0] < 0 < vin[-1]:
        raise ValueError("the transfer curve does not straddle zero input")
    slope = np.gradient(iout, vin)
    small = np.interp(0.0, vin, slope)
    if small == 0:
        raise ValueError("the transfer curve has no slope at zero input")
    inside = np.abs(slope / small - 1.0) <= drop
    centre = int(np.searchsorted(vin, 0.0))
    if not inside[centre]:
        raise ValueError("the slope at zero input is outside its own band")
    right = centre
    while right + 1 < vin.size and inside[right + 1]:
        right += 1
    left = centre
    while left - 1 >= 0 and inside[left - 1]:
        left -= 1
    if right == vin.size - 1 or left == 0:
        raise ValueError("the sweep ends before the slope leaves its band")
    return float(min(vin[right], -vin[left]))


def headroom_pct(peaks: dict, span: float) -> tuple:
    """Worst state as a share of the linear span; returns (percent, state name)."""
    if span <= 0:
        raise ValueError("linear span must be positive")
    if not peaks:
        raise ValueError("no states given")
    name = max(peaks, key=lambda k: abs(peaks[k]))
    return 100.0 * abs(peaks[name]) / span, name


def worst_f0_error_pct(results: dict) -> tuple:
    """Largest trimmed f0 error over the resonators; returns (percent, resonator)."""
    if not results:
        raise ValueError("no trim results")
    which = max(results, key=lambda k: results[k].f0_error_pct)
    return results[which].f0_error_pct, which

