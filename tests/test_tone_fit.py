"""Tone fit tests"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from huitrim import loop_model, tone_fit
from huitrim.density import WaveformError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 200e-9
SKIP, COUNT, TONE_CYCLES = 32, 320, 320


def write_waveform(path, bits, high=1.2):
    """Write bits as the tone deck does: dout changes 40 ns after each rising clk edge."""
    time = []
    clk = []
    dout = []
    previous = 0
    for n, bit in enumerate(bits):
        start = n * PERIOD
        for offset, level, value in [(0, 0, previous), (1e-9, 1, previous), (38e-9, 1, previous),
                                     (40e-9, 1, bit), (100e-9, 1, bit), (101e-9, 0, bit), (170e-9, 0, bit)]:
            time.append(start + offset)
            clk.append(high * level)
            dout.append(high * value)
        previous = bit
    table = np.column_stack([time, dout, clk])
    np.savetxt(path, table, fmt="%.8e", header=f"{'time':<16}{'v(dout)':<16}{'v(clk)':<16}", comments=" ")


def model_bits(amplitude=loop_model.TONE_V, phase=0.0):
    n = np.arange(SKIP + COUNT)
    _, _, v = loop_model.run(amplitude * np.sin(2 * np.pi * n / TONE_CYCLES + phase))
    return (v > 0).astype(int)


def test_model_tone_reads_its_amplitude():
    amplitude = tone_fit.fit_amplitude(model_bits(), SKIP, COUNT, TONE_CYCLES)
    print(f"model tone: fitted {amplitude:.5f} V, error {1e3 * (amplitude - 0.2):.3f} mV")
    assert amplitude == pytest.approx(0.2, abs=5e-3)


def test_model_tone_halved():
    amplitude = tone_fit.fit_amplitude(model_bits(amplitude=0.1), SKIP, COUNT, TONE_CYCLES)
    print(f"half tone: fitted {amplitude:.5f} V")
    assert amplitude == pytest.approx(0.1, abs=5e-3)


def test_synthetic_sine_exact():
    # A two-level stream cannot carry an exact sine, so check the fit on a continuous one first
    n = np.arange(COUNT)
    v = 0.3 + 0.45 * np.sin(2 * np.pi * n / TONE_CYCLES + 0.7)
    bits = np.concatenate([np.zeros(SKIP), (v + 1) / 2])
    assert tone_fit.fit_amplitude(bits, SKIP, COUNT, TONE_CYCLES) == pytest.approx(0.45 * 0.4, abs=1e-9)


def test_inverted_stream_keeps_amplitude():
    bits = model_bits()
    straight = tone_fit.fit_amplitude(bits, SKIP, COUNT, TONE_CYCLES)
    assert tone_fit.fit_amplitude(1 - bits, SKIP, COUNT, TONE_CYCLES) == pytest.approx(straight, abs=1e-12)


def test_wrong_tone_frequency_reads_low():
    amplitude = tone_fit.fit_amplitude(model_bits(), SKIP, COUNT, TONE_CYCLES // 2)
    print(f"fit at twice the tone frequency: {amplitude:.5f} V")
    assert amplitude < 0.05


def test_command_on_model_stream(tmp_path):
    write_waveform(tmp_path / "dout.txt", model_bits())
    result = subprocess.run([sys.executable, "-m", "huitrim.tone_fit", "--skip", "32", "--count", "320",
                             "--tone-cycles", "320"], cwd=ROOT,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    figure = [line for line in result.stdout.splitlines() if line.startswith("amplitude_v = ")]
    assert len(figure) == 1
    assert float(figure[0].split("=")[1]) == pytest.approx(0.2, abs=5e-3)


def test_rising_edge_sampling_would_differ(tmp_path):
    write_waveform(tmp_path / "dout.txt", model_bits())
    from huitrim.density import bitstream, read_waveform
    time, dout, clk = read_waveform(tmp_path / "dout.txt")
    assert np.array_equal(bitstream(time, dout, clk), model_bits())
    rising = (np.interp(np.arange(SKIP + COUNT) * PERIOD + 0.5e-9, time, dout) > 0.6).astype(int)
    assert not np.array_equal(rising, model_bits())


def test_missing_and_garbled_fail(tmp_path):
    for folder in (tmp_path, CASES):
        env = {**os.environ, "SIGNOFF_DIR": str(folder)}
        args = [sys.executable, "-m", "huitrim.tone_fit"]
        if folder == CASES:
            args += ["--file", str(CASES / "dout_garbled.txt")]
        result = subprocess.run(args, cwd=ROOT, env=env, capture_output=True, text=True)
        assert result.returncode != 0
        assert "amplitude_v" not in result.stdout


def test_short_stream_fails():
    with pytest.raises(WaveformError, match="cycles"):
        tone_fit.fit_amplitude(model_bits()[:300], SKIP, COUNT, TONE_CYCLES)
