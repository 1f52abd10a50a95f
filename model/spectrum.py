"""Spectra, SNDR and the notch figure of a one-bit stream."""

import numpy as np

FS = 100e6
F_CENTRE = FS / 4
BAND = 1e6


class BitstreamError(ValueError):
    pass


def read_bitstream(values, length: int | None = None) -> np.ndarray:
    """Check a bitstream and return it as +1 / -1.

    Levels 0/1 and -1/+1 are accepted. Anything else, a record of the wrong
    length, or a record that is not finite fails with BitstreamError.
    """
    try:
        bits = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError) as err:
        raise BitstreamError(f"bitstream is not numeric: {err}") from None
    if bits.size == 0:
        raise BitstreamError("bitstream is empty")
    if length is not None and bits.size != length:
        raise BitstreamError(f"bitstream has {bits.size} samples, expected {length}")
    if not np.all(np.isfinite(bits)):
        raise BitstreamError("bitstream holds values that are not finite")
    levels = set(np.unique(bits).tolist())
    if levels <= {0.0, 1.0} and 0.0 in levels:
        return 2.0 * bits - 1.0
    if levels <= {-1.0, 1.0}:
        return bits
    shown = sorted(levels)[:4]
    raise BitstreamError(f"bitstream holds levels other than one bit: {shown}")


def parse_bitstream_text(text: str, length: int | None = None) -> np.ndarray:
    """Bitstream from text, one sample a line or separated by white space."""
    tokens = text.split()
    values = []
    for index, token in enumerate(tokens):
        try:
            values.append(float(token))
        except ValueError:
            raise BitstreamError(f"sample {index} is not a number: {token!r}") from None
    return read_bitstream(values, length)


def band_bins(n: int, fs: float = FS, centre: float = F_CENTRE, band: float = BAND) -> np.ndarray:
    lo = int(np.ceil((centre - band / 2) / fs * n))
    hi = int(np.floor((centre + band / 2) / fs * n))
    return np.arange(lo, hi + 1)


def power_spectrum(bits: np.ndarray) -> np.ndarray:
    window = np.hanning(len(bits))
    return np.abs(np.fft.rfft(bits * window)) ** 2


def sndr_db(bits, tone_bin: int, fs: float = FS, centre: float = F_CENTRE,
            band: float = BAND, signal_half_width: int = 2) -> float:
    """SNDR of a Hann-windowed record in the band around centre.

    The tone takes its bin and signal_half_width bins on either side, which
    holds a coherent tone's Hann leakage. Everything else in the band is
    noise and distortion.
    """
    bits = read_bitstream(bits)
    n = len(bits)
    bins = band_bins(n, fs, centre, band)
    if not bins[0] <= tone_bin <= bins[-1]:
        raise ValueError(f"tone bin {tone_bin} lies outside the band {bins[0]}..{bins[-1]}")
    power = power_spectrum(bits)
    signal = np.arange(tone_bin - signal_half_width, tone_bin + signal_half_width + 1)
    noise = np.setdiff1d(bins, signal)
    noise_power = power[noise].sum()
    if noise_power <= 0:
        raise ValueError("no noise in the band: the record cannot be a one-bit stream")
    return float(10 * np.log10(power[signal].sum() / noise_power))


def tone_dbfs(bits, tone_bin: int) -> float:
    """Coherent tone level, rectangular window; 0 dBFS is a sine of amplitude 1."""
    bits = read_bitstream(bits)
    amplitude = 2 * np.abs(np.fft.rfft(bits)[tone_bin]) / len(bits)
    return float(20 * np.log10(amplitude))


def tone_phasor(bits, tone_bin: int) -> complex:
    bits = read_bitstream(bits)
    return complex(2 * np.fft.rfft(bits)[tone_bin] / len(bits))


NOTCH_OUTSIDE = [(30, 60), (90, 120)]
NOTCH_INSIDE = (68, 84)
NOTCH_TONE = (74, 78)
NOTCH_RECORD = 300


def notch_db(bits) -> float:
    """Depth of the noise notch at fs/4 in a 300-sample record.

    Mean Hann-windowed bin power over bins 30 to 60 and 90 to 120, over the
    mean over bins 68 to 84 without the tone's bins 74 to 78.
    """
    bits = read_bitstream(bits, NOTCH_RECORD)
    power = power_spectrum(bits)
    outside = np.concatenate([np.arange(lo, hi + 1) for lo, hi in NOTCH_OUTSIDE])
    inside = np.setdiff1d(np.arange(NOTCH_INSIDE[0], NOTCH_INSIDE[1] + 1),
                          np.arange(NOTCH_TONE[0], NOTCH_TONE[1] + 1))
    return float(10 * np.log10(power[outside].mean() / power[inside].mean()))
