import numpy as np
import pytest

from model import ngspice
from model import noise_bench as bench


def cubic(a: float, span: float = 0.7, points: int = 201):
    x = np.linspace(-span, span, points)
    return x, x - a * x ** 3


def closed_form_db(a: float, amplitude: float) -> float:
    third = a * amplitude ** 3 / 4
    fundamental = amplitude - 3 * a * amplitude ** 3 / 4
    return -20 * np.log10(third / fundamental)


@pytest.mark.parametrize("a, amplitude", [(0.05, 0.5), (0.2, 0.25), (0.8, 0.2), (1.5, 0.5)])
def test_hd3_of_a_cubic_curve(a, amplitude):
    x, y = cubic(a)
    found = bench.ratio_db(bench.harmonic_ratio(x, y, amplitude))
    assert found == pytest.approx(closed_form_db(a, amplitude), abs=0.1)


def test_twice_the_cubic_term_gives_6_db_more():
    x, y = cubic(0.01)
    x, y2 = cubic(0.02)
    single = bench.ratio_db(bench.harmonic_ratio(x, y, 0.3))
    double = bench.ratio_db(bench.harmonic_ratio(x, y2, 0.3))
    assert single - double == pytest.approx(20 * np.log10(2), abs=0.05)


def test_hd3_ignores_gain_and_sign():
    x, y = cubic(0.1)
    plain = bench.harmonic_ratio(x, y, 0.4)
    assert bench.harmonic_ratio(x, -2.5e-4 * y, 0.4) == pytest.approx(plain, rel=1e-9)


def test_hd3_needs_a_curve_that_covers_the_sine():
    x, y = cubic(0.1, span=0.3)
    with pytest.raises(ValueError, match="does not reach"):
        bench.harmonic_ratio(x, y, 0.5)
    with pytest.raises(ValueError, match="must rise"):
        bench.harmonic_ratio(x[::-1], y[::-1], 0.2)
    y[5] = np.nan
    with pytest.raises(ValueError, match="finite"):
        bench.harmonic_ratio(x, y, 0.2)


def test_a_linear_curve_has_no_ratio_in_db():
    x = np.linspace(-1, 1, 101)
    with pytest.raises(ValueError):
        bench.ratio_db(bench.harmonic_ratio(x, 3 * x, 0.5))


def test_iip3_of_a_cubic():
    # y = x - a x^3 has its intercept where a 3A^3/4 equals A
    a = 0.2
    x, y = cubic(a, span=0.3)
    amplitude = 0.1
    hd3 = bench.harmonic_ratio(x, y, amplitude)
    assert bench.iip3(amplitude, hd3) == pytest.approx(np.sqrt(4 / (3 * a)), rel=0.01)


def test_slope_at_zero():
    x, y = cubic(0.3)
    assert bench.slope_at_zero(x, 2e-5 * y) == pytest.approx(2e-5, rel=1e-6)


def test_errors_combine_as_powers():
    assert bench.combine_db(60, 60) == pytest.approx(60 - 10 * np.log10(2), abs=1e-9)
    assert bench.combine_db(63, 80) == pytest.approx(62.91, abs=0.01)


def write_density(path, freq, output, inputs):
    rows = [f"{f:.6e} {o:.6e} {f:.6e} {i:.6e}" for f, o, i in zip(freq, output, inputs)]
    path.write_text("\n".join(rows) + "\n")


def write_gain(path, freq, gain):
    path.write_text("\n".join(f"{f:.6e} {g.real:.6e} {g.imag:.6e}" for f, g in zip(freq, gain)) + "\n")


def test_input_noise_of_a_flat_density(tmp_path):
    freq = np.linspace(24.5e6, 25.5e6, 41)
    gain = np.full(freq.size, 8.0 * np.exp(0.3j))
    referred = 100e-9
    write_density(tmp_path / "density.txt", freq, (referred * 8.0) ** 2 * np.ones(freq.size),
                  referred ** 2 * np.ones(freq.size))
    write_gain(tmp_path / "gain.txt", freq, gain)
    f, output, inputs = bench.read_density(tmp_path / "density.txt")
    gain_freq, read = bench.read_gain(tmp_path / "gain.txt")
    density, rms = bench.input_noise(f, output, gain_freq, read)
    assert density == pytest.approx(referred, rel=1e-5)
    assert rms == pytest.approx(referred * np.sqrt(1e6), rel=1e-5)
    # 100 nV/rtHz over 1 MHz is 100 uV, 64.96 dB under a 0.177 V rms tone
    assert 20 * np.log10(bench.TONE_RMS / rms) == pytest.approx(64.95, abs=0.01)


def test_input_noise_follows_the_gain(tmp_path):
    freq = np.linspace(24.5e6, 25.5e6, 41)
    gain = 1 / (1 + 1j * (freq - 25e6) / 0.1e6)
    output = 1e-7 * np.abs(gain)
    density, rms = bench.input_noise(freq, output, freq, gain)
    assert density == pytest.approx(1e-7)
    assert rms == pytest.approx(1e-4, rel=1e-6)


def test_missing_or_garbled_noise_output_fails(tmp_path):
    path = tmp_path / "density.txt"
    with pytest.raises(ngspice.SimulationError, match="wrote no"):
        bench.read_density(path)
    path.write_text("")
    with pytest.raises(ngspice.SimulationError, match="empty"):
        bench.read_density(path)
    path.write_text("2.45e7 1e-12 2.45e7\n")
    with pytest.raises(ngspice.SimulationError, match="columns"):
        bench.read_density(path)
    path.write_text("2.45e7 1e-12 2.45e7 nan-ish\n")
    with pytest.raises(ngspice.SimulationError, match="not numeric"):
        bench.read_density(path)
    freq = np.linspace(24.5e6, 25.5e6, 5)
    write_density(path, freq, [1e-12, 0, 1e-12, 1e-12, 1e-12], np.full(5, 1e-14))
    with pytest.raises(ngspice.SimulationError, match="not positive"):
        bench.read_density(path)
    write_density(path, freq[::-1], np.full(5, 1e-12), np.full(5, 1e-14))
    with pytest.raises(ngspice.SimulationError, match="frequency"):
        bench.read_density(path)


def test_noise_sweep_must_cover_the_band_and_match_the_gain():
    freq = np.linspace(24.6e6, 25.5e6, 10)
    with pytest.raises(ngspice.SimulationError, match="cover"):
        bench.input_noise(freq, np.ones(10), freq, np.ones(10))
    freq = np.linspace(24.5e6, 25.5e6, 10)
    with pytest.raises(ngspice.SimulationError, match="different"):
        bench.input_noise(freq, np.ones(10), freq * 1.01, np.ones(10))


def test_zero_gain_fails(tmp_path):
    freq = np.linspace(24.5e6, 25.5e6, 5)
    write_gain(tmp_path / "gain.txt", freq, np.array([1, 1, 0, 1, 1], dtype=complex))
    with pytest.raises(ngspice.SimulationError, match="zero"):
        bench.read_gain(tmp_path / "gain.txt")


SUMMARY = """
frequency = 2.5e+07
inoise_spectrum = 1.0e-13
onoise.m.xres1.xb.xm3.msky130_fd_pr__nfet_01v8 = 3.0e-12
onoise.m.xres1.xb.xm3.msky130_fd_pr__nfet_01v8.id = 2.9e-12
onoise.m.xres1.xb.xm3.msky130_fd_pr__nfet_01v8.1overf = 1.0e-13
onoise.m.xres1.xa.xm1.msky130_fd_pr__nfet_01v8_lvt = 1.0e-12
onoise.m.xgin.xm4.msky130_fd_pr__nfet_01v8 = 0.5e-12
onoise_r.xgin.xr1.rbody = 0.4e-12
onoise_r.xgin.xr1.rbody_thermal = 0.4e-12
onoise_rsp = 0.1e-12
onoise_rsp_thermal = 0.1e-12
onoise_spectrum = 5.0e-12
"""


def test_device_noise_shares_by_block():
    devices = bench.device_noise(SUMMARY)
    assert len(devices) == 5
    shares = bench.block_shares(devices, {"xres1": 2})
    assert list(shares) == ["xres1.xb", "xres1.xa", "xgin", "rsp"]
    assert shares["xres1.xb"] == pytest.approx(0.6)
    assert shares["xgin"] == pytest.approx(0.18)


def test_device_noise_must_add_up():
    with pytest.raises(ngspice.SimulationError, match="add up"):
        bench.device_noise(SUMMARY.replace("onoise_spectrum = 5.0e-12", "onoise_spectrum = 6.0e-12"))
    with pytest.raises(ngspice.SimulationError, match="no output noise"):
        bench.device_noise(SUMMARY.replace("onoise_spectrum = 5.0e-12", ""))
