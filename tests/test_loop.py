from types import SimpleNamespace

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


def test_dac_pulse_gain_follows_the_duty():
    from model.loop_bench import pulse_gain
    # the plan's figures for weights -0.707 and 1.707 at 45, 50 and 55% duty
    for duty, gain in ((0.45, 0.724), (0.50, 0.637), (0.55, 0.554)):
        assert pulse_gain(duty, -0.707, 1.707) == pytest.approx(gain, abs=1e-3)


def test_dac_pulse_gain_sees_a_swapped_phase():
    from model.loop_bench import pulse_gain
    assert pulse_gain(0.45, 1.707, -0.707) != pytest.approx(pulse_gain(0.45, -0.707, 1.707), abs=0.01)


def test_late_decisions_are_found():
    from model.loop_bench import resolution_times
    time = np.arange(0, 40e-9, 10e-12)
    clock = np.where((time % 10e-9) < 5e-9, 0.0, 1.8)
    parting = np.zeros_like(time)
    for start, delay in ((5e-9, 0.3e-9), (15e-9, 0.4e-9), (25e-9, 6e-9), (35e-9, 0.2e-9)):
        parting[(time >= start + delay) & (time < start + 5e-9)] = 1.8
    times = resolution_times(time, clock, parting, 1.8)
    assert times[0] == pytest.approx(0.3e-9, abs=20e-12)
    assert times[1] == pytest.approx(0.4e-9, abs=20e-12)
    assert np.isinf(times[2])
    assert times[3] == pytest.approx(0.2e-9, abs=20e-12)


def guard_corners(lines):
    corners = set()
    for line in lines:
        if line.startswith("vguard"):
            delay, rise, fall, width = (float(v) for v in line.split("(")[1].split()[2:6])
            for corner in (delay, delay + rise, delay + rise + width, delay + rise + width + fall):
                corners.add(round(corner * 1e15))
    return np.array(sorted(corners)) * 1e-15


def test_guard_corners_span_each_regeneration_window():
    from model import loop_bench
    for stop in (1.0e-9, 1.6e-9):
        corners = guard_corners(loop_bench.step_guard(stop=stop)) - loop_bench.CLOCK_START
        assert corners[0] == pytest.approx(loop_bench.GUARD_START, abs=1e-15)
        assert corners[-1] == pytest.approx(stop, abs=1e-15)
        assert np.allclose(np.diff(corners), loop_bench.GUARD_GAP, atol=1e-15)


def test_comparator_clock_before_the_guard_is_found():
    from model.loop_bench import CLOCK_START, PERIOD, clock_onsets
    time = np.arange(0, 40e-9, 10e-12)
    phase = (time - CLOCK_START) % PERIOD
    clock = np.where((phase > 0.5e-9) & (phase < 5.5e-9), 1.8, 0.0)
    clock[(time > 20e-9) & (phase > 0.3e-9) & (phase < 5.5e-9)] = 1.8
    onsets = clock_onsets(time, clock, 1.8)
    assert onsets[0] == pytest.approx(0.5e-9, abs=20e-12)
    assert np.min(onsets) == pytest.approx(0.3e-9, abs=20e-12)


def test_loop_deck_saves_what_the_bench_reads(monkeypatch, tmp_path):
    from model import loop_bench
    from model.ngspice import Corner
    monkeypatch.setattr(loop_bench, "loop_nodesets", lambda corner: "")
    monkeypatch.setattr(loop_bench, "kit_cell", lambda name: "")
    corner = Corner("tt", 1.8, 27.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    code = SimpleNamespace(f_code=24, q_code=3)
    deck = loop_bench.loop_deck(corner, {1: code, 2: code}).lower().splitlines()
    saved = set(next(line for line in deck if line.startswith("save ")).split()[1:])
    read = " ".join(line for line in deck if line.startswith(("let ", "wrdata ")))
    assert all(vector in read for vector in saved)
    options = next(line for line in deck if line.startswith(".option"))
    assert "method=gear" in options and "bypass" not in options
