import numpy as np
import pytest

from model import loop, spectrum


def test_weights_of_the_plain_prototype():
    weights, residual = loop.dac_weights(0.0, 0.0)
    assert weights == pytest.approx([-0.7071, 1.7071, -0.9957, 4.6927], abs=2e-3)
    assert residual < 1e-9


def test_weights_reproduce_the_prototype_response():
    for d1, d2 in [(0.0, 0.0), (-0.9, 0.3)]:
        weights, _ = loop.dac_weights(d1, d2)
        p = loop.LoopParams(*weights)
        response = loop.sampled_pulse_responses(p, 24).T @ weights
        assert np.allclose(response, loop.target_numerator(d1, d2, 24), atol=1e-9)


def test_swapped_rz_and_hrz_phases_are_caught():
    weights, _ = loop.dac_weights(0.0, 0.0)
    paths = loop.sampled_pulse_responses(loop.LoopParams(*weights), 24)
    # each weight driven in the other half-period window
    response = paths[[1, 0, 3, 2]].T @ weights
    assert np.max(np.abs(response - loop.target_numerator(0.0, 0.0, 24))) > 0.1


def test_pulses_half_a_period_early_cannot_match():
    weights, _ = loop.dac_weights(0.0, 0.0)
    early = loop.LoopParams(*weights, delay=-0.5)
    response = loop.sampled_pulse_responses(early, 24).T @ weights
    assert np.max(np.abs(response - loop.target_numerator(0.0, 0.0, 24))) > 0.1


def test_loop_shapes_noise_and_passes_the_tone():
    weights, _ = loop.dac_weights(0.0, 0.0)
    n, tone_bin = 8192, 2080
    probe = loop.simulate(loop.LoopParams(*weights), n, 0.02, tone_bin / n)["bits"]
    gain = 0.02 / abs(spectrum.tone_phasor(probe, tone_bin))
    bits = loop.simulate(loop.LoopParams(*weights, input_gain=gain), n, 0.5, tone_bin / n)["bits"]
    assert spectrum.tone_dbfs(bits, tone_bin) == pytest.approx(-6.02, abs=0.2)
    assert spectrum.sndr_db(bits, tone_bin) > 55.0


def test_swapped_phases_break_the_loop():
    weights, _ = loop.dac_weights(0.0, 0.0)
    n, tone_bin = 8192, 2080
    good = loop.LoopParams(*weights, input_gain=0.63)
    swapped = loop.LoopParams(weights[1], weights[0], weights[3], weights[2], input_gain=0.63)
    sndr_good = spectrum.sndr_db(loop.simulate(good, n, 0.5, tone_bin / n)["bits"], tone_bin)
    sndr_swapped = spectrum.sndr_db(loop.simulate(swapped, n, 0.5, tone_bin / n)["bits"], tone_bin)
    assert sndr_good - sndr_swapped > 20.0
