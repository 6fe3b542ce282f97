"""Deck bench tests"""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from huitrim import deck_bench, density

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 200e-9


def test_run_deck_passes_code_in():
    deck = (ROOT / "benches/modulator.sp").read_text()
    text = deck_bench.run_deck_text(deck, "/tmp/header.spice", "/tmp/cells.spice", 4, {"vin": -0.16})
    lines = text.splitlines()
    print("\n".join(lines[:6]))
    assert lines[0] == deck.splitlines()[0]
    assert lines[1:5] == [".include /tmp/header.spice", ".include /tmp/cells.spice", ".param code=4", ".param vin=-0.16"]
    assert f".include {ROOT / 'cells/huitrim.spice'}" in lines
    assert ".include cells/huitrim.spice" not in lines


@pytest.mark.parametrize("name", ["modulator", "tone", "switches"])
def test_decks_type_no_code(name):
    deck = (ROOT / deck_bench.DECKS[name]).read_text()
    text = deck_bench.run_deck_text(deck, "h", "n", 5, {})
    assert text.count(".param code=") == 1


def test_typed_code_refused():
    deck = (ROOT / "benches/switches.sp").read_text().replace("* parameters", "* parameters\n.param code=5")
    with pytest.raises(deck_bench.BenchError, match="sets the code itself"):
        deck_bench.run_deck_text(deck, "h", "n", 5, {})


def test_missing_top_refused():
    deck = (ROOT / "benches/switches.sp").read_text().replace(".include cells/huitrim.spice", "")
    with pytest.raises(deck_bench.BenchError, match="include cells/huitrim.spice once"):
        deck_bench.run_deck_text(deck, "h", "n", 5, {})


@pytest.mark.parametrize("line", ["Error: no such vector x1cm", "doAnalyses: TRAN:  Timestep too small; time = 2.6e-05",
                                  "meas tran pavg avg supply from=7.9u to=59.1u failed!", "simulation(s) aborted"])
def test_failures_found(line):
    log = f"Circuit: Huitrim\npower_uw = 123\n{line}\n"
    assert deck_bench.failures(log) == [line]


def test_clean_log_has_no_failures():
    assert deck_bench.failures("Circuit: Huitrim\nerror_count = 0\npower_uw = 123\n") == []


def test_figures_read():
    log = "power_uw = 312.5\ncm1_error_mv = 1.25\nother = 7\n"
    assert deck_bench.figures(log, ("power_uw", "cm1_error_mv")) == {"power_uw": 312.5, "cm1_error_mv": 1.25}


@pytest.mark.parametrize("log, message", [("power_uw = 312.5\n", "printed no cm1_error_mv"),
                                          ("power_uw = 312.5\ncm1_error_mv = $&cm1_error_mv\n", "not a number"),
                                          ("power_uw = nan\ncm1_error_mv = 1\n", "not finite")])
def test_bad_figures_fail(log, message):
    with pytest.raises(deck_bench.BenchError, match=message):
        deck_bench.figures(log, ("power_uw", "cm1_error_mv"))


def clock_and_signal(cycles, dips):
    """A clock falling at the middle of each cycle and a signal at 0.3 V with dips[cycle] volts of droop."""
    time = np.arange(0, cycles * PERIOD, 0.5e-9)
    phase = np.mod(time, PERIOD)
    clk = 1.2 * np.clip(np.minimum(phase / 1e-9, (PERIOD / 2 + 1e-9 - phase) / 1e-9), 0, 1)
    signal = np.full_like(time, 0.3)
    for cycle, depth in dips.items():
        # Droop 20 ns into the cycle counted from its falling edge, then recover
        centre = cycle * PERIOD + PERIOD / 2 + 20e-9
        signal -= depth * np.exp(-((time - centre) / 3e-9) ** 2)
    return time, clk, signal


@pytest.mark.parametrize("order", [0, 1])
def test_largest_dip(order):
    dips = {12: 0.004, 30: 0.010} if order == 0 else {12: 0.010, 30: 0.004}
    time, clk, signal = clock_and_signal(48, dips)
    found = density.largest_dip(time, clk, signal, 8, 32)
    print(f"dip {1e3 * found:.4f} mV")
    assert found == pytest.approx(0.010, rel=1e-3)


def test_dip_outside_window_ignored():
    time, clk, signal = clock_and_signal(48, {2: 0.050, 20: 0.003})
    assert density.largest_dip(time, clk, signal, 8, 32) == pytest.approx(0.003, rel=1e-3)


def test_dip_short_run_fails():
    time, clk, signal = clock_and_signal(30, {20: 0.003})
    with pytest.raises(density.WaveformError, match="clock edges"):
        density.largest_dip(time, clk, signal, 8, 32)


def test_command_without_environment_fails(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "huitrim.deck_bench", "modulator"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_step_counts_read():
    log = "Transient iterations = 90491\nTransient timepoints = 21812\nAccepted timepoints = 15717\nRejected timepoints = 6095\n"
    found = deck_bench.step_counts(log)
    print(found)
    assert found == {"accepted_points": 15717, "rejected_points": 6095, "newton_iterations": 90491}
    assert deck_bench.step_counts("power_uw = 1\n") == {}
