"""Settling bench tests"""
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from huitrim import settling_bench
from huitrim.density import WaveformError

ROOT = Path(__file__).resolve().parent.parent
HIGH = 1.08
STRETCH = 300e-9
HALF = 100e-9 + STRETCH


def edge(time, rise, fall):
    """A phase with 1 ns edges, high from rise to fall."""
    return HIGH * np.clip(np.minimum((time - rise) / 1e-9, (fall - time) / 1e-9 + 1), 0, 1)


def write_settling(path, targets, taus, slews=None):
    """Phases that alternate P1, P2 from t = 0, and x1, x2 that settle to targets[state][n] in phase n.

    Each state moves exponentially from the start of its phase with time constant taus[state],
    or first ramps at slews[state] V/s until it is within 10 mV of its target.
    """
    slews = slews or {}
    count = len(targets["x1"])
    time = np.arange(0, count * HALF + 10e-9, 0.25e-9)
    wave = {"i1": np.zeros_like(time), "i2": np.zeros_like(time)}
    for n in range(count):
        start = n * HALF
        wave["i1" if n % 2 == 0 else "i2"] += edge(time, start + 2e-9, start + HALF - 5e-9)
    for state in ("x1", "x2"):
        values = np.zeros_like(time)
        level = 0.0
        for n, target in enumerate(targets[state]):
            start = n * HALF + 2.5e-9
            inside = (time >= n * HALF) & (time < (n + 1) * HALF)
            after = np.clip(time[inside] - start, 0, None)
            slew = slews.get(state)
            if slew:
                ramp = (abs(target - level) - 0.01) / slew
                moving = np.sign(target - level) * np.minimum(after * slew, abs(target - level) - 0.01)
                tail = np.where(after > ramp, 0.01 * np.sign(target - level) * (1 - np.exp(-(after - ramp) / taus[state])), 0)
                values[inside] = level + moving + tail
            else:
                values[inside] = target + (level - target) * np.exp(-after / taus[state])
            level = target
        wave[state] = values
    table = np.column_stack([time] + [wave[name] for name in settling_bench.COLUMNS])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(["time", *settling_bench.COLUMNS]), comments=" ")
    return path


TARGETS = {"x1": [0.0, 0.05, 0.05, 0.12, 0.12, -0.04, -0.04, 0.03, 0.03],
           "x2": [0.0, 0.10, 0.10, -0.15, -0.15, 0.05, 0.05, -0.08, -0.08]}


def figures(results):
    lines = settling_bench.report(results)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_exponential_residual(tmp_path):
    # Read 2 ns before the normal fall, which the phase starts 2.5 ns after its half period began
    tau = 9e-9
    path = write_settling(tmp_path / "s.txt", TARGETS, {"x1": tau, "x2": 2 * tau})
    values = figures(settling_bench.settling(settling_bench.read_settling(path), STRETCH, 2))
    span = 100e-9 - 5e-9 - 2e-9 - 2.5e-9
    print(values)
    assert values["x1_p2_residual_ppm"] == pytest.approx(1e6 * math.exp(-span / tau), rel=0.05)
    assert values["x2_p2_residual_ppm"] == pytest.approx(1e6 * math.exp(-span / (2 * tau)), rel=0.05)
    assert values["residual_ppm"] == values["x2_p2_residual_ppm"]
    assert values["x2_largest_step_mv"] == pytest.approx(250, abs=0.5)
    assert values["phase_ends"] == 7


def test_step_floor(tmp_path):
    # A 20 mV step is judged against 0.1 V
    targets = {"x1": [0.0, 0.02, 0.02, 0.04, 0.04, 0.06, 0.06], "x2": [0.0] * 7}
    tau = 9e-9
    path = write_settling(tmp_path / "s.txt", targets, {"x1": tau, "x2": tau})
    values = figures(settling_bench.settling(settling_bench.read_settling(path), STRETCH, 2))
    span = 100e-9 - 5e-9 - 2e-9 - 2.5e-9
    assert values["x1_p2_residual_ppm"] == pytest.approx(0.2e6 * math.exp(-span / tau), rel=0.05)
    assert values["x2_p2_residual_ppm"] < 1e-3


def test_slew_rate(tmp_path):
    slew = 5e6
    path = write_settling(tmp_path / "s.txt", TARGETS, {"x1": 3e-9, "x2": 3e-9}, slews={"x2": slew})
    values = figures(settling_bench.settling(settling_bench.read_settling(path), STRETCH, 2))
    assert values["x2_slew_v_per_us"] == pytest.approx(5.0, rel=0.02)
    assert values["x1_slew_v_per_us"] > 10


@pytest.mark.parametrize("order", ["x1 slower", "x2 slower"])
def test_worst_in_both_orders(tmp_path, order):
    taus = {"x1": 12e-9, "x2": 8e-9} if order == "x1 slower" else {"x1": 8e-9, "x2": 12e-9}
    path = write_settling(tmp_path / "s.txt", TARGETS, taus)
    values = figures(settling_bench.settling(settling_bench.read_settling(path), STRETCH, 2))
    slow, fast = ("x1", "x2") if order == "x1 slower" else ("x2", "x1")
    assert values["residual_ppm"] == max(values[f"{slow}_p1_residual_ppm"], values[f"{slow}_p2_residual_ppm"])
    assert values[f"{slow}_p2_residual_ppm"] > 10 * values[f"{fast}_p2_residual_ppm"]


def test_wrong_stretch_fails(tmp_path):
    path = write_settling(tmp_path / "s.txt", TARGETS, {"x1": 9e-9, "x2": 9e-9})
    with pytest.raises(WaveformError, match="lasts less than"):
        settling_bench.settling(settling_bench.read_settling(path), 500e-9, 2)


def test_short_run_fails(tmp_path):
    targets = {"x1": [0.0, 0.05, 0.05, 0.1], "x2": [0.0, 0.1, 0.1, 0.0]}
    path = write_settling(tmp_path / "s.txt", targets, {"x1": 9e-9, "x2": 9e-9})
    with pytest.raises(WaveformError, match="phase ends"):
        settling_bench.settling(settling_bench.read_settling(path), STRETCH, 2)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        settling_bench.read_settling(tmp_path / "settling.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time i1 i2 x1 x2\n0 0 0 0 0\n1e-9 0 0 x 0\n")
    with pytest.raises(WaveformError, match="not a number"):
        settling_bench.read_settling(garbled)
    result = subprocess.run([sys.executable, "-m", "huitrim.settling_bench", "--file", str(tmp_path / "settling.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "residual_ppm =" not in result.stdout


def test_command_prints_figures(tmp_path):
    path = write_settling(tmp_path / "s.txt", TARGETS, {"x1": 9e-9, "x2": 9e-9})
    result = subprocess.run([sys.executable, "-m", "huitrim.settling_bench", "--file", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    for name in ("residual_ppm", "x1_slew_v_per_us", "x2_slew_v_per_us", "x1_p2_residual_ppm"):
        assert f"\n{name} = " in result.stdout


def test_command_without_environment_fails():
    result = subprocess.run([sys.executable, "-m", "huitrim.settling_bench"], cwd=ROOT, capture_output=True,
                            text=True, env={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_slew_window_spreads_a_kick():
    # A 2 V/us ramp with a 1 mV kick in 0.25 ns, which a point-to-point slope reads as 4 V/us
    time = np.arange(0, 80e-9, 0.25e-9)
    values = np.clip(2e6 * (time - 10e-9), 0, 0.1) + np.where(time >= 30e-9, 1e-3, 0)
    slew = settling_bench.slew_rate(time, values, 0, 70e-9)
    assert slew == pytest.approx(2.2, abs=0.01)
    with pytest.raises(WaveformError, match="slew window"):
        settling_bench.slew_rate(time, values, 10e-9, 13e-9)
