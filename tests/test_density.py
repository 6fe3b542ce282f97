"""Ones-density measurement tests"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from huitrim import density

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 200e-9


def write_waveform(path, bits, high=1.2, names=("time", "v(dout)", "v(clk)"), seed=3):
    """Write bits the way the modulator deck does: dout settles 40 ns after each rising clk edge."""
    rng = np.random.default_rng(seed)
    corners = []
    for n, bit in enumerate(bits):
        start = n * PERIOD
        corners += [start, start + 1e-9, start + PERIOD / 2, start + PERIOD / 2 + 1e-9,
                    start + 38e-9, start + 40e-9]
    time = np.unique(np.concatenate([corners, rng.uniform(0, len(bits) * PERIOD, 20 * len(bits))]))

    # Build clk with 1 ns edges, high in the first half of each cycle
    phase = np.mod(time, PERIOD)
    clk = high * np.clip(np.minimum(phase / 1e-9, (PERIOD / 2 + 1e-9 - phase) / 1e-9), 0, 1)

    # Hold each bit from 40 ns after its rising edge to 40 ns after the next one
    cycle = np.floor(time / PERIOD).astype(int)
    previous = np.concatenate([[0], bits])[np.clip(cycle, 0, len(bits))]
    current = np.asarray(bits)[np.clip(cycle, 0, len(bits) - 1)]
    blend = np.clip((phase - 38e-9) / 2e-9, 0, 1)
    dout = high * (previous * (1 - blend) + current * blend)

    columns = {"time": time, "v(dout)": dout, "v(clk)": clk, "dout": dout, "clk": clk, "v(x2)": 0.3 + 0 * time}
    table = np.column_stack([columns[name] for name in names])
    header = " ".join(f"{name:<16}" for name in names)
    np.savetxt(path, table, fmt="%.8e", header=header, comments=" ")


def pattern(skip=32, count=256, ones=77, seed=11):
    rng = np.random.default_rng(seed)
    window = np.zeros(count, dtype=int)
    window[rng.choice(count, ones, replace=False)] = 1
    return np.concatenate([np.ones(skip, dtype=int), window, np.zeros(8, dtype=int)])


def test_known_density(tmp_path):
    bits = pattern()
    write_waveform(tmp_path / "dout.txt", bits)
    found = density.bitstream(*density.read_waveform(tmp_path / "dout.txt"))
    print(f"{len(found)} cycles, density {density.ones_density(found, 32, 256):.5f}")
    assert len(found) == len(bits)
    assert np.array_equal(found, bits)
    assert density.ones_density(found, 32, 256) == pytest.approx(77 / 256, abs=1e-12)


def test_rising_edge_would_differ(tmp_path):
    # Sampling at the rising edge sees the previous bit, so the pattern must not survive a one-cycle shift
    bits = pattern()
    write_waveform(tmp_path / "dout.txt", bits)
    time, dout, clk = density.read_waveform(tmp_path / "dout.txt")
    rising = np.arange(len(bits)) * PERIOD + 0.5e-9
    at_rising = (np.interp(rising, time, dout) > 0.6).astype(int)
    assert density.ones_density(at_rising, 32, 256) != density.ones_density(bits, 32, 256)
    assert np.array_equal(density.bitstream(time, dout, clk), bits)


def test_inverted_dout_reads_complement(tmp_path):
    bits = 1 - pattern()
    write_waveform(tmp_path / "dout.txt", bits)
    found = density.bitstream(*density.read_waveform(tmp_path / "dout.txt"))
    assert density.ones_density(found, 32, 256) == pytest.approx(1 - 77 / 256, abs=1e-12)


@pytest.mark.parametrize("names", [("time", "v(clk)", "v(dout)"), ("time", "dout", "clk"),
                                   ("time", "v(clk)", "v(x2)", "v(dout)")])
def test_columns_matched_by_name(tmp_path, names):
    bits = pattern()
    write_waveform(tmp_path / "dout.txt", bits, names=names)
    found = density.bitstream(*density.read_waveform(tmp_path / "dout.txt"))
    assert np.array_equal(found, bits)


def test_low_supply_threshold(tmp_path):
    bits = pattern()
    write_waveform(tmp_path / "dout.txt", bits, high=1.08)
    found = density.bitstream(*density.read_waveform(tmp_path / "dout.txt"))
    assert np.array_equal(found, bits)


def test_command_prints_figures(tmp_path):
    write_waveform(tmp_path / "dout.txt", pattern())
    result = subprocess.run([sys.executable, "-m", "huitrim.density", "--skip", "32", "--count", "256"],
                            cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert "cycles = 296" in result.stdout
    assert f"density = {77 / 256:.6f}" in result.stdout


def test_missing_file_fails(tmp_path):
    with pytest.raises(density.WaveformError, match="missing"):
        density.read_waveform(tmp_path / "dout.txt")
    result = subprocess.run([sys.executable, "-m", "huitrim.density"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert result.returncode != 0
    assert "density =" not in result.stdout


@pytest.mark.parametrize("case, message", [("dout_garbled.txt", "not a number"),
                                           ("dout_no_clk.txt", "no column"),
                                           ("dout_ragged.txt", "fields"),
                                           ("dout_empty.txt", "empty")])
def test_garbled_file_fails(case, message):
    with pytest.raises(density.WaveformError, match=message):
        density.read_waveform(CASES / case)


def test_flat_clock_fails(tmp_path):
    write_waveform(tmp_path / "dout.txt", pattern(), high=0.0)
    with pytest.raises(density.WaveformError, match="never swings"):
        density.bitstream(*density.read_waveform(tmp_path / "dout.txt"))


def test_short_file_fails(tmp_path):
    write_waveform(tmp_path / "dout.txt", pattern()[:200])
    bits = density.bitstream(*density.read_waveform(tmp_path / "dout.txt"))
    with pytest.raises(density.WaveformError, match="found 200 cycles"):
        density.ones_density(bits, 32, 256)
    result = subprocess.run([sys.executable, "-m", "huitrim.density", "--file", str(tmp_path / "dout.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0


def test_step_profile_counts_points_near_edges():
    # Ten points in the 10 ns after each clk edge and two in the rest of each half cycle
    edges = np.arange(300) * PERIOD / 2
    time = np.sort(np.concatenate([edges[:, None] + np.linspace(0.1e-9, 9.9e-9, 10),
                                   edges[:, None] + np.array([40e-9, 70e-9])], axis=None))
    phase = np.mod(time, PERIOD)
    clk = 1.2 * np.clip(np.minimum(phase / 1e-9, (PERIOD / 2 + 1e-9 - phase) / 1e-9), 0, 1)
    per_cycle, near = density.step_profile(time, clk, 32, 100)
    print(f"{per_cycle:.1f} points a cycle, {near:.3f} near an edge")
    assert per_cycle == pytest.approx(24, abs=0.1)
    assert near == pytest.approx(20 / 24, abs=0.01)


def test_step_profile_needs_cycles_after_skip(tmp_path):
    write_waveform(tmp_path / "dout.txt", pattern()[:20])
    time, _, clk = density.read_waveform(tmp_path / "dout.txt")
    with pytest.raises(density.WaveformError, match="none left"):
        density.step_profile(time, clk, 32, 256)
