# ---------------------------------------------------------------------------
# dicke/burst.py   tone amplitude and isolation from a transient
# ---------------------------------------------------------------------------

import numpy as np

from .ngspice import SimulationError


def tone_amplitude(time, signal, frequency, start, stop):
    """Peak amplitude of one tone, from a single-bin DFT over the whole periods that fit in [start, stop].

    The samples must be evenly spaced (resample gives that)."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 16 or not np.all(np.isfinite(signal)):
        raise SimulationError("the waveform is empty, short or not finite")
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise SimulationError("the waveform is not evenly sampled")
    periods = np.floor((stop - start) * frequency)
    if periods < 4 or start < time[0] or start + periods / frequency > time[-1] + step.mean():
        raise SimulationError("the window holds fewer than four periods, or lies outside the run")
    inside = (time >= start) & (time < start + periods / frequency)
    t, x = time[inside], signal[inside]
    x = x - x.mean()
    phase = np.exp(-2j * np.pi * frequency * t)
    return float(2 * np.abs(np.sum(x * phase)) / x.size)


def resample(time, signal, step):
    """The signal on an even grid of the given step from the first time point, by linear interpolation
    between the simulator's own points, which must rise and lie no further apart than one step."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.shape != signal.shape or time.size < 2 or not np.all(np.isfinite(signal)):
        raise SimulationError("the waveform is empty or not finite")
    gaps = np.diff(time)
    if np.any(gaps <= 0):
        raise SimulationError("the time points do not rise")
    if gaps.max() > step * (1 + 1e-6):
        raise SimulationError(f"the run took a step of {gaps.max():.3g} s, over the {step:.3g} s grid")
    grid = time[0] + step * np.arange(int(np.floor((time[-1] - time[0]) / step + 1e-9)) + 1)
    return grid, np.interp(grid, time, signal)


def isolation_db(time, source, isolated, frequency, start, stop):
    """Isolation from the source's open-circuit voltage (50 ohm behind it) and the voltage at the isolated
    throw across its 50 ohm load: the incident wave is half the source, so |S| = 2 |V_iso| / |V_source|."""
    incident = tone_amplitude(time, source, frequency, start, stop) / 2
    leaked = tone_amplitude(time, isolated, frequency, start, stop)
    if incident <= 0:
        raise SimulationError("the source carries no tone")
    if leaked <= 0:
        raise SimulationError("the isolated throw is exactly zero, which no circuit gives")
    return float(20 * np.log10(incident / leaked))
