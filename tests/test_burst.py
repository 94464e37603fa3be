# ---------------------------------------------------------------------------
# tests/test_burst.py   tone amplitude and isolation on known waveforms
# ---------------------------------------------------------------------------

import numpy as np
import pytest

from dicke import burst
from dicke.ngspice import SimulationError

F0 = 140e9
STEP = 0.18e-12


def waveform(amplitude, phase=0.3, offset=0.0, other=0.0, stop=3e-9):
    t = np.arange(0, stop, STEP)
    x = amplitude * np.sin(2 * np.pi * F0 * t + phase) + offset + other * np.sin(2 * np.pi * 2.1 * F0 * t)
    return t, x


def test_amplitude_of_a_known_tone():
    t, x = waveform(0.37, offset=0.8, other=0.1)
    assert burst.tone_amplitude(t, x, F0, 1e-9, 3e-9) == pytest.approx(0.37, rel=2e-3)


def test_isolation_of_known_levels():
    t, source = waveform(1.0)
    _, leak = waveform(0.05, phase=1.1)
    # incident wave 0.5, leaked 0.05: 20 dB
    assert burst.isolation_db(t, source, leak, F0, 1e-9, 3e-9) == pytest.approx(20.0, abs=0.02)


def test_swapped_inputs_give_negative_isolation():
    t, source = waveform(1.0)
    _, leak = waveform(0.05)
    assert burst.isolation_db(t, leak, source, F0, 1e-9, 3e-9) == pytest.approx(-32.04, abs=0.05)


def test_window_outside_run_fails():
    t, x = waveform(1.0)
    with pytest.raises(SimulationError):
        burst.tone_amplitude(t, x, F0, 2.5e-9, 4e-9)


def test_uneven_or_empty_samples_fail():
    t, x = waveform(1.0)
    t = t.copy()
    t[100] += STEP / 3
    with pytest.raises(SimulationError):
        burst.tone_amplitude(t, x, F0, 1e-9, 3e-9)
    with pytest.raises(SimulationError):
        burst.tone_amplitude([], [], F0, 1e-9, 3e-9)


def test_silent_throw_fails():
    t, source = waveform(1.0)
    with pytest.raises(SimulationError):
        burst.isolation_db(t, source, np.zeros_like(t), F0, 1e-9, 3e-9)


def test_resample_of_uneven_points():
    t = np.array([0.0, 0.01e-12, 0.1e-12, 0.28e-12, 0.46e-12, 0.64e-12, 0.82e-12])
    grid, x = burst.resample(t, 2 * t + 1e-3, STEP)
    assert grid == pytest.approx([0.0, 0.18e-12, 0.36e-12, 0.54e-12, 0.72e-12])
    assert x == pytest.approx(2 * grid + 1e-3)


def test_resampled_tone_keeps_its_amplitude():
    t = np.sort(np.concatenate([np.arange(0, 3e-9, STEP), [0.05e-12, 0.11e-12]]))
    x = 0.21 * np.sin(2 * np.pi * F0 * t)
    grid, even = burst.resample(t, x, STEP)
    assert burst.tone_amplitude(grid, even, F0, 1e-9, 3e-9) == pytest.approx(0.21, rel=5e-3)


def test_resample_fails_on_a_wide_step():
    t = np.array([0.0, 0.18e-12, 0.5e-12])
    with pytest.raises(SimulationError):
        burst.resample(t, t, STEP)


def test_resample_fails_on_falling_time():
    t = np.array([0.0, 0.18e-12, 0.1e-12])
    with pytest.raises(SimulationError):
        burst.resample(t, t, STEP)
