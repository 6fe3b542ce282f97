"""k_eff bench tests"""
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/keff.sp"
CELLS = ROOT / "tests/cases/keff_cells.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


def run_deck(tmp_path, cells_text):
    title, body = DECK.read_text().split("\n", 1)
    deck = tmp_path / "keff.sp"
    deck.write_text(f"{title}\n.param vdd=1.2\n{cells_text}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    return result, figures


def test_known_ratios_are_printed(tmp_path):
    print("linear mirror nodes with k = 0.45 + 0.1 code and 0.35 + 0.1 code")
    result, figures = run_deck(tmp_path, CELLS.read_text())
    assert result.returncode == 0, result.stdout[-2000:]
    for code in range(8):
        print(f"code {code}: {figures[f'keff1_code{code}']:.4f}, {figures[f'keff2_code{code}']:.4f}")
        assert figures[f"keff1_code{code}"] == pytest.approx(0.45 + 0.1 * code, abs=1e-4)
        assert figures[f"keff2_code{code}"] == pytest.approx(0.35 + 0.1 * code, abs=1e-4)
    for name in ("keff1_step_min", "keff1_step_max", "keff2_step_min", "keff2_step_max"):
        assert figures[name] == pytest.approx(0.1, abs=1e-4)


def test_uneven_steps_give_their_smallest_and_largest(tmp_path):
    print("code 3 of ota1 raised by 0.05, code 6 of ota2 lowered by 0.03")
    text = CELLS.read_text()
    text = text.replace("xhalf vdd vss mirp mirn trim0 trim1 trim2 half k0=0.45",
                        "xhalf vdd vss mirp mirn trim0 trim1 trim2 half k0=0.45 bump=0.05 bumped=3")
    text = text.replace("xhalf vdd vss mirp mirn trim0 trim1 trim2 half k0=0.35",
                        "xhalf vdd vss mirp mirn trim0 trim1 trim2 half k0=0.35 bump=-0.03 bumped=6")
    text = text.replace(".subckt half vdd vss mirp mirn trim0 trim1 trim2 k0=0.45",
                        ".subckt half vdd vss mirp mirn trim0 trim1 trim2 k0=0.45 bump=0 bumped=0")
    code = "((v(trim0) > 0.6 ? 1 : 0) + 2*(v(trim1) > 0.6 ? 1 : 0) + 4*(v(trim2) > 0.6 ? 1 : 0))"
    for side, other in (("p", "n"), ("n", "p")):
        text = text.replace(f"v(mir{other})*{code}\n",
                            f"v(mir{other})*{code} + {{bump}}*100u*v(mir{other})*(abs({code} - {{bumped}}) < 0.5 ? 1 : 0)\n")
    result, figures = run_deck(tmp_path, text)
    assert result.returncode == 0, result.stdout[-2000:]
    print({name: value for name, value in figures.items() if "step" in name})
    assert figures["keff1_code3"] == pytest.approx(0.80, abs=1e-4)
    assert figures["keff1_step_min"] == pytest.approx(0.05, abs=1e-4)
    assert figures["keff1_step_max"] == pytest.approx(0.15, abs=1e-4)
    assert figures["keff2_code6"] == pytest.approx(0.92, abs=1e-4)
    assert figures["keff2_step_min"] == pytest.approx(0.07, abs=1e-4)
    assert figures["keff2_step_max"] == pytest.approx(0.13, abs=1e-4)


def test_missing_mirror_node_fails(tmp_path):
    print("ota2 without the node mirn")
    text = CELLS.read_text().replace(
        "xhalf vdd vss mirp mirn trim0 trim1 trim2 half k0=0.35",
        "xhalf vdd vss mirp other trim0 trim1 trim2 half k0=0.35")
    result, figures = run_deck(tmp_path, text)
    failed = result.returncode != 0 or re.search(r"(?i)error", result.stdout + result.stderr)
    assert failed
    assert "keff2_code0" not in figures or "keff2_step_max" not in figures


def test_dead_mirror_node_fails(tmp_path):
    print("ota1 with no conductance on its mirror nodes")
    text = CELLS.read_text().replace("half k0=0.45\n", "half k0=0.45\nrdead mirp vss 1e12\n")
    text = text.replace("gdiodep mirp vss mirp vss 100u", "gdiodep mirp vss mirp vss -300u")
    result, figures = run_deck(tmp_path, text)
    assert result.returncode != 0
    assert "keff1_code0" not in figures


def test_unheld_output_fails(tmp_path):
    print("ota2 outputs stuck at 1 V, whatever its control node")
    text = CELLS.read_text().replace(
        "half k0=0.35\nbop outp vss v = 1 - v(cmfb)\nbon outn vss v = 1 - v(cmfb)\n",
        "half k0=0.35\nbop outp vss v = 1\nbon outn vss v = 1\n")
    result, figures = run_deck(tmp_path, text)
    assert result.returncode != 0
    assert "output common mode not held" in result.stdout
    assert "keff2_code0" not in figures
