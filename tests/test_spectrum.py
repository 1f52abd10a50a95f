import numpy as np
import pytest
from scipy.special import erf

from model import loop, spectrum
from model.spectrum import BitstreamError

N = 65536
TONE_BIN = 16640


def one_bit_stream(ratio: float, seed: int = 7, n: int = N, tone_bin: int = TONE_BIN):
    """Sign of a tone in white Gaussian noise of unit rms, with its expected SNDR.

    Given the tone's phase, the sign has the mean erf(x / sqrt 2), whose
    fundamental is the signal and whose harmonics alias out of the band. What
    is left of the unit power is white, and the band holds its share of it.
    """
    rng = np.random.default_rng(seed)
    t = np.arange(n)
    tone = ratio * np.sin(2 * np.pi * tone_bin * t / n + 0.3)
    bits = np.where(tone + rng.standard_normal(n) > 0, 1.0, -1.0)

    theta = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    mean = erf(ratio * np.sin(theta) / np.sqrt(2))
    fundamental = 2 * np.mean(mean * np.sin(theta))
    residue = 1 - np.mean(mean ** 2)
    share = spectrum.BAND / (spectrum.FS / 2)
    expected = 10 * np.log10(fundamental ** 2 / 2 / (residue * share))
    return bits, expected


@pytest.mark.parametrize("ratio", [0.5, 1.0, 1.5])
def test_sndr_of_known_stream(ratio):
    bits, expected = one_bit_stream(ratio)
    assert spectrum.sndr_db(bits, TONE_BIN) == pytest.approx(expected, abs=0.5)


def test_band_of_twice_the_width_is_caught():
    bits, expected = one_bit_stream(1.0)
    wide = spectrum.sndr_db(bits, TONE_BIN, band=2 * spectrum.BAND)
    assert wide < expected - 2.0
    # half the band no longer holds the tone at 25.39 MHz
    with pytest.raises(ValueError, match="outside the band"):
        spectrum.sndr_db(bits, TONE_BIN, band=spectrum.BAND / 2)
    near_bin = 16500
    near, near_expected = one_bit_stream(1.0, tone_bin=near_bin)
    narrow = spectrum.sndr_db(near, near_bin, band=spectrum.BAND / 2)
    assert narrow > near_expected + 2.0


def test_band_is_centred_on_fs_over_4():
    bins = spectrum.band_bins(N)
    assert bins[0] + bins[-1] == 2 * (N // 4)
    assert len(bins) == pytest.approx(N * spectrum.BAND / spectrum.FS, abs=2)


def test_zero_one_levels_equal_plus_minus_one():
    bits, _ = one_bit_stream(0.2)
    assert spectrum.sndr_db((bits + 1) / 2, TONE_BIN) == pytest.approx(spectrum.sndr_db(bits, TONE_BIN))


def test_truncated_stream_fails():
    bits, _ = one_bit_stream(0.2)
    with pytest.raises(BitstreamError, match="expected 65536"):
        spectrum.read_bitstream(bits[:-1], N)
    with pytest.raises(BitstreamError, match="expected 300"):
        spectrum.notch_db(np.ones(299))


@pytest.mark.parametrize("text, message", [
    ("1 0 1 x 0", "not a number"),
    ("1 0 1 0.5 0", "levels other than one bit"),
    ("1 -1 0 1", "levels other than one bit"),
    ("1 0 nan 1", "not finite"),
    ("", "empty"),
])
def test_garbled_stream_fails(text, message):
    with pytest.raises(BitstreamError, match=message):
        spectrum.parse_bitstream_text(text)


def test_tone_level_in_dbfs():
    t = np.arange(300)
    sine = 0.5 * np.sin(2 * np.pi * 76 * t / 300)
    bits = np.where(sine + 0.0 > 0, 1.0, -1.0)
    # a square wave's fundamental is 4 / pi
    assert spectrum.tone_dbfs(bits, 76) == pytest.approx(20 * np.log10(4 / np.pi), abs=0.05)


def test_notch_of_working_and_broken_loops():
    weights, _ = loop.dac_weights(-0.9, 0.3)
    params = loop.LoopParams(*weights, input_gain=0.252)
    for phase in (0.0, 1.0, 2.0):
        bits = loop.simulate(params, 360, 0.5, 76 / 300, phase=phase)["bits"][60:]
        assert spectrum.notch_db(bits) > 15.0
    assert spectrum.notch_db(np.ones(300)) < 10.0
    assert spectrum.notch_db(np.tile([1.0, -1.0], 150)) < 10.0
    rng = np.random.default_rng(3)
    assert spectrum.notch_db(np.where(rng.standard_normal(300) > 0, 1.0, -1.0)) < 4.0
