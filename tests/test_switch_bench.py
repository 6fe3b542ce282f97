"""Switch settling tests"""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from huitrim import switch_bench
from huitrim.density import WaveformError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
PERIOD = 200e-9
HIGH = 1.08
LEVELS = {"inp": 0.28, "inn": 0.12, "vcm": 0.2, "refp": 0.4, "refn": 0.0,
          "s1p": 0.2, "s1n": 0.2, "s2p": 0.2, "s2n": 0.2, "x1p": 0.35, "x1n": 0.25, "b2mid": 0.3}


def edge(time, rise, fall):
    """A phase with 1 ns edges, high from rise to fall."""
    return HIGH * np.clip(np.minimum((time - rise) / 1e-9, (fall - time) / 1e-9 + 1), 0, 1)


def write_switches(path, selections, errors=None, levels=None):
    """Plates at their targets plus errors[(pair, phase, cycle)] = (plus, minus) volts, one cycle a selection."""
    errors = errors or {}
    levels = {**LEVELS, **(levels or {})}
    cycles = len(selections)
    time = np.unique(np.concatenate([np.arange(0, cycles * PERIOD, 0.5e-9),
                                     np.arange(cycles) * PERIOD + 93e-9, np.arange(cycles) * PERIOD + 193e-9]))
    wave = {name: np.full_like(time, value) for name, value in levels.items()}
    wave["i1"] = np.zeros_like(time)
    wave["i2"] = np.zeros_like(time)
    wave["dacp"] = np.zeros_like(time)
    wave["dacn"] = np.zeros_like(time)
    for name in ("c1p", "c1n", "c2p", "c2n", "cdp", "cdn"):
        wave[name] = np.zeros_like(time)

    for cycle, selected in enumerate(selections):
        start = cycle * PERIOD
        wave["i1"] += edge(time, start + 2e-9, start + 95e-9)
        wave["i2"] += edge(time, start + 102e-9, start + 195e-9)
        wave["dacp" if selected == "refp" else "dacn"] += edge(time, start + 103e-9, start + 197e-9)

        # Hold each plate at the target of its phase for the whole half cycle
        plus, minus = (levels["refp"], levels["refn"]) if selected == "refp" else (levels["refn"], levels["refp"])
        goals = {("c1s", "p1"): (levels["vcm"] - levels["inp"], levels["vcm"] - levels["inn"]),
                 ("c2s", "p1"): (levels["vcm"] - levels["x1p"], levels["vcm"] - levels["x1n"]),
                 ("c2d", "p1"): (0.0, 0.0),
                 ("c1s", "p2"): (levels["s1n"] - plus, levels["s1p"] - minus),
                 ("c2s", "p2"): (levels["s2n"] - levels["b2mid"], levels["s2p"] - levels["b2mid"]),
                 ("c2d", "p2"): (levels["s2n"] - plus, levels["s2p"] - minus)}
        for (pair, phase), (goal_plus, goal_minus) in goals.items():
            offset = 0 if phase == "p1" else PERIOD / 2
            inside = (time >= start + offset) & (time < start + offset + PERIOD / 2)
            error_plus, error_minus = errors.get((pair, phase, cycle), (0.0, 0.0))
            names = {"c1s": ("c1p", "c1n"), "c2s": ("c2p", "c2n"), "c2d": ("cdp", "cdn")}[pair]
            wave[names[0]][inside] = goal_plus + error_plus
            wave[names[1]][inside] = goal_minus + error_minus

    columns = ["time", *switch_bench.COLUMNS]
    table = np.column_stack([time] + [wave[name] for name in switch_bench.COLUMNS])
    np.savetxt(path, table, fmt="%.12e", header=" ".join(columns), comments=" ")
    return path


SELECTIONS = ["refp", "refn"] * 5


def figures(results):
    lines = switch_bench.report(results)
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if " = " in line}


def test_clean_plates_read_zero(tmp_path):
    results = switch_bench.settling(switch_bench.read_switches(write_switches(tmp_path / "s.txt", SELECTIONS)), 8)
    found = figures(results)
    print(found)
    assert found["settle_ppm"] < 0.01
    assert found["cm_lag_ppm"] < 0.01
    assert found["phase_ends"] == 16
    assert found["refp_selections"] == 4 and found["refn_selections"] == 4


def test_differential_error_after_refp(tmp_path):
    # c1s P2 target -0.4 V from -0.16 V at the P1 end, a 0.24 V step, so 24 uV is 100 ppm
    errors = {("c1s", "p2", 8): (12e-6, -12e-6)}
    results = switch_bench.settling(switch_bench.read_switches(write_switches(tmp_path / "s.txt", SELECTIONS, errors)), 8)
    found = figures(results)
    print(found)
    assert found["settle_ppm"] == pytest.approx(100, rel=1e-3)
    assert found["settle_c1s_p2_ppm"] == pytest.approx(100, rel=1e-3)
    assert found["cm_lag_ppm"] < 0.01


def test_differential_error_after_refn(tmp_path):
    # A refn end swaps the references: target +0.4 V, a 0.56 V step, so 56 uV is 100 ppm
    errors = {("c1s", "p2", 9): (28e-6, -28e-6)}
    results = switch_bench.settling(switch_bench.read_switches(write_switches(tmp_path / "s.txt", SELECTIONS, errors)), 8)
    top = switch_bench.worst(results, "settle_ppm")
    print(top)
    assert top["selected"] == "refn"
    assert top["settle_ppm"] == pytest.approx(100, rel=1e-3)


def test_common_mode_lag_apart(tmp_path):
    # The same 48 uV on both plates is no differential error, 200 ppm of the 0.24 V step as lag
    errors = {("c1s", "p2", 8): (48e-6, 48e-6)}
    results = switch_bench.settling(switch_bench.read_switches(write_switches(tmp_path / "s.txt", SELECTIONS, errors)), 8)
    found = figures(results)
    print(found)
    assert found["settle_ppm"] < 0.01
    assert found["cm_lag_ppm"] == pytest.approx(200, rel=1e-3)


def test_step_floor(tmp_path):
    # x1 differs by 20 mV, so the c2s P1 step of 0.02 V is floored at 0.1 V
    errors = {("c2s", "p1", 7): (5e-6, -5e-6)}
    levels = {"x1p": 0.31, "x1n": 0.29}
    results = switch_bench.settling(switch_bench.read_switches(
        write_switches(tmp_path / "s.txt", SELECTIONS, errors, levels)), 8)
    found = figures(results)
    print(found)
    assert found["settle_c2s_p1_ppm"] == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_in_both_orders(tmp_path, order):
    small, large = ("c2d", "p2", 8), ("c1s", "p1", 6)
    first, second = (small, large) if order == 0 else (large, small)
    errors = {first: (10e-6, -10e-6), second: (40e-6, -40e-6)}
    results = switch_bench.settling(switch_bench.read_switches(write_switches(tmp_path / "s.txt", SELECTIONS, errors)), 8)
    top = switch_bench.worst(results, "settle_ppm")
    print(top)
    assert (top["pair"], top["phase"]) == second[:2]


def test_one_selection_fails(tmp_path):
    path = write_switches(tmp_path / "s.txt", ["refn", "refn"] + ["refp"] * 8)
    with pytest.raises(WaveformError, match="both DAC selections"):
        switch_bench.settling(switch_bench.read_switches(path), 8)


def test_short_run_fails(tmp_path):
    path = write_switches(tmp_path / "s.txt", SELECTIONS[:6])
    with pytest.raises(WaveformError, match="phase ends"):
        switch_bench.settling(switch_bench.read_switches(path), 8)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(WaveformError, match="missing"):
        switch_bench.read_switches(tmp_path / "switches.txt")
    with pytest.raises(WaveformError, match="not a number"):
        switch_bench.read_switches(CASES / "switches_garbled.txt")
    result = subprocess.run([sys.executable, "-m", "huitrim.switch_bench", "--file", str(tmp_path / "switches.txt")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "settle_ppm =" not in result.stdout


def test_command_prints_figures(tmp_path):
    errors = {("c2s", "p1", 5): (30e-6, -30e-6)}
    path = write_switches(tmp_path / "s.txt", SELECTIONS, errors)
    result = subprocess.run([sys.executable, "-m", "huitrim.switch_bench", "--file", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    print(result.stdout)
    assert result.returncode == 0
    assert "settle_ppm = " in result.stdout
    assert "cm_lag_ppm = " in result.stdout
