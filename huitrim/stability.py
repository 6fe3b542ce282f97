"""Loop-gain margins"""
import math

import numpy as np


class MarginError(ValueError):
    pass


def _arrays(frequency, loop_gain):
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or loop_gain.ndim != 1:
        raise MarginError("frequency and loop gain must be one-dimensional")
    if frequency.size < 2:
        raise MarginError(f"need at least two frequency points, got {frequency.size}")
    if frequency.size != loop_gain.size:
        raise MarginError(f"{frequency.size} frequencies but {loop_gain.size} loop-gain points")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(loop_gain)):
        raise MarginError("frequency or loop gain holds NaN or infinity")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MarginError("frequencies must be positive and strictly increasing")
    if np.any(loop_gain == 0):
        raise MarginError("loop gain is exactly zero at some frequency")
    return frequency, loop_gain


def margins(frequency, loop_gain):
    """Return (unity-gain frequency in Hz, phase margin in degrees) of a loop gain T.

    T is the return ratio, positive at low frequency for negative feedback, so
    the closed loop goes as 1 / (1 + T) and the margin is 180 deg plus the
    phase of T where |T| first falls through 1.
    """
    frequency, loop_gain = _arrays(frequency, loop_gain)
    magnitude = np.abs(loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # anchor the phase at the lowest frequency
    start = phase[0]
    if abs(start) > 90:
        raise MarginError(f"loop gain phase is {start:.0f} deg at {frequency[0]:.3g} Hz, "
                          "so the data is not a negative-feedback return ratio")
    if magnitude[0] <= 1:
        raise MarginError(f"loop gain is {magnitude[0]:.3g} at the lowest frequency, never above unity")

    # find the first fall through unity
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise MarginError(f"loop gain never crosses unity up to {frequency[-1]:.3g} Hz")
    k = below[0]
    log_f = np.log(frequency[k - 1:k + 1])
    log_m = np.log(magnitude[k - 1:k + 1])
    fraction = (0 - log_m[0]) / (log_m[1] - log_m[0])
    log_unity = log_f[0] + fraction * (log_f[1] - log_f[0])
    unity = math.exp(log_unity)
    phase_unity = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    return unity, 180.0 + phase_unity


def worst(configurations):
    """Pick the lowest unity-gain frequency and the lowest phase margin.

    configurations maps a name to (ugf_hz, pm_deg). Returns a dict with
    ugf_hz, pm_deg and the names that set each.
    """
    if not configurations:
        raise MarginError("no configuration to compare")
    for name, pair in configurations.items():
        if len(pair) != 2 or not all(np.isfinite(value) for value in pair):
            raise MarginError(f"configuration {name} has no finite unity-gain frequency and phase margin")
    ugf_name = min(configurations, key=lambda name: configurations[name][0])
    pm_name = min(configurations, key=lambda name: configurations[name][1])
    return {"ugf_hz": configurations[ugf_name][0], "ugf_from": ugf_name,
            "pm_deg": configurations[pm_name][1], "pm_from": pm_name}
